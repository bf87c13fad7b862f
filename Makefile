PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/rtl/selftest_cosim.vvp

.PHONY: typ test pytest signoff cosim corners core model selftest sweeps clean

typ: $(COSIM)
	signoff sim signoff/mesrx.toml homodyne sparam --corner tt -j 2

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: $(COSIM)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

cosim: $(COSIM)

# the wrapper goes first, selftest takes its timescale
$(COSIM): rtl/selftest_cosim.sv rtl/selftest.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s selftest_cosim -o $@ rtl/selftest_cosim.sv rtl/selftest.sv

corners: $(COSIM)
	signoff sim signoff/mesrx.toml homodyne sparam compression headroom detector -j $(JOBS)

core model selftest sweeps:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
