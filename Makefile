PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/rtl/selftest_cosim.vvp
LAYOUT := build/layout/merged_mixer.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DEPS := build/python.stamp

.PHONY: typ test pytest wide-space signoff cosim layout corners deps core model selftest sweeps mismatch crossings ramp clean

# the table reads the values and netlists that this run wrote into its emptied out folder
TYP := build/typ
typ: $(DEPS) $(COSIM) $(LAYOUT)
	signoff sim signoff/mesrx.toml homodyne sparam model --corner tt -j 3 --out $(TYP)
	@$(PYTHON) -m mesrx.typ_table $(TYP)

test: pytest wide-space signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q

# the kit's deck misses a notch beside wide metal, so this check runs too
wide-space: $(DEPS) $(LAYOUT)
	$(PYTHON) -m mesrx.wide_space $(LAYOUT)

# the configurations run side by side, each into its own log, printed in turn
signoff: $(DEPS) $(COSIM) $(LAYOUT)
	@rm -rf build/logs && mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		(signoff run $$config -j $(JOBS) >build/logs/$$name.log 2>&1; echo $$? >build/logs/$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/logs/$$name.log; \
		test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

cosim: $(COSIM)

deps: $(DEPS)

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

# the wrapper goes first, selftest takes its timescale
$(COSIM): rtl/selftest_cosim.sv rtl/selftest.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s selftest_cosim -o $@ rtl/selftest_cosim.sv rtl/selftest.sv

corners: $(DEPS) $(COSIM) $(LAYOUT)
	signoff sim signoff/mesrx.toml homodyne sparam compression headroom detector offset -j $(JOBS)

layout: $(LAYOUT)

# magic carries on after a script error, so the gds must be new and not empty
$(LAYOUT): layout/merged_mixer.tcl layout/devices.py
	rm -f $@
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/merged_mixer.tcl </dev/null >$(basename $@).log 2>&1
	test -s $@

doc/merged_mixer_layout.png: $(LAYOUT) layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$(LAYOUT) -rd png=$@

core: $(LAYOUT)
	signoff run signoff/core.toml -j $(JOBS)

model: $(DEPS) $(COSIM) $(LAYOUT)
	signoff sim signoff/mesrx.toml model -j $(JOBS)

selftest: $(DEPS)
	signoff sim signoff/mesrx.toml selftest_rtl
	signoff sim signoff/mesrx.toml flow

# every corner's record is kept, failed ones too, and the report says which failed
SWEEP_CORNERS := tt,slow_hot,fast_cold
sweeps: $(DEPS) $(COSIM) $(LAYOUT)
	-signoff sim benches/sweeps.toml sweeps --corner $(SWEEP_CORNERS) -j 3 --out build/sweeps/model
	-signoff sim signoff/mesrx.toml compression --corner $(SWEEP_CORNERS) -j 3 --out build/sweeps/compression
	-signoff sim benches/sweeps.toml selftest_lo --corner tt --out build/sweeps/selftest_lo
	$(PYTHON) -m mesrx.sweeps_report build/sweeps doc

# Ten seeds at three corners cost about 250 CPU minutes, far past the 30 minutes that CI
# has on 8 cores, so these rows live outside signoff/. A failing row keeps its record.
MISMATCH_CORNERS := slow_hot,fast_cold,slow_cold
mismatch: $(DEPS) $(COSIM) $(LAYOUT)
	-signoff sim benches/mismatch.toml detector --corner $(MISMATCH_CORNERS) -j $(JOBS) --out build/mismatch

# crossings of supply and temperature that the five corners leave out, and the supply
# ramp at the five corners; recorded runs outside ci that keep their failed records
CROSSINGS := typical_low_cold,typical_low_hot,typical_high_cold,typical_high_hot,slow_high_cold,slow_high_hot,fast_low_cold,fast_low_hot
crossings: $(DEPS) $(COSIM) $(LAYOUT)
	-signoff sim benches/crossings.toml compression --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

ramp: $(DEPS) $(COSIM) $(LAYOUT)
	-signoff sim benches/ramp.toml ramp -j $(JOBS) --out build/ramp

clean:
	rm -rf build
