IVERILOG ?= iverilog
VVP ?= vvp

RTL_SOURCES = rtl/runsar_sar.sv rtl/runsar_sar_cosim.sv

.PHONY: all cdac rtl rtl-test pytest test signoff check clean

PYTHON ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cdac rtl

# The array netlist is committed; this remakes it from its generator
cdac:
	$(PYTHON) scripts/gen_cdac.py circuits/runsar_cdac.sp

rtl: build/rtl/runsar_sar.vvp

build/rtl/runsar_sar.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s runsar_sar_cosim -o $@ $(RTL_SOURCES)

rtl-test: build/rtl/tb_runsar_sar.vvp
	$(VVP) -N $<

build/rtl/tb_runsar_sar.vvp: tests/rtl/tb_runsar_sar.sv rtl/runsar_sar.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_runsar_sar -o $@ $^

pytest:
	$(PYTHON) -m pytest -q tests

test: rtl-test pytest

# Every configuration, whole; SIGNOFF FAIL stops make
signoff: all
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

check: all test signoff

clean:
	rm -rf build/rtl
