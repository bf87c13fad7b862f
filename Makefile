PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/rtl/selftest_cosim.vvp
LAYOUT := build/layout/merged_mixer.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DEPS := build/python.stamp

.PHONY: typ test pytest signoff cosim layout corners deps core model selftest sweeps clean

typ: $(DEPS) $(COSIM) $(LAYOUT)
	signoff sim signoff/mesrx.toml homodyne sparam --corner tt -j 2

test: pytest signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q

signoff: $(DEPS) $(COSIM) $(LAYOUT)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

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

model selftest sweeps:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
