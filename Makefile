IVERILOG ?= iverilog
VVP ?= vvp

RTL_SOURCES = rtl/runsar_sar.sv rtl/runsar_sar_cosim.sv

.PHONY: all cdac rtl rtl-test pytest test signoff check clean

PYTHON ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cdac rtl layout

# The array netlist is committed; this remakes it from its generator
cdac:
	$(PYTHON) scripts/gen_cdac.py circuits/runsar_cdac.sp

rtl: build/rtl/runsar_sar.vvp

build/rtl/runsar_sar.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s runsar_sar_cosim -o $@ $(RTL_SOURCES)

# The drawn blocks, and their pictures for the docs (layout-plot, not part of all)
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz
.PHONY: layout layout-plot
LAYOUT_CELLS = runsar_comparator runsar_cdac runsar_driver runsar_sampler runsar_bootstrap runsar_timing
LAYOUTS = $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py
	$(KLAYOUT_RUN) -r $<

# The core as placed, for its picture only: no wires, and no check runs on it
build/layout/runsar_core.gds: layout/runsar_core.py $(LAYOUTS)
	$(KLAYOUT_RUN) -r $<

layout-plot: $(LAYOUTS) build/layout/runsar_core.gds
	@for cell in $(LAYOUT_CELLS) runsar_core; do \
		$(KLAYOUT_RUN) -rd cell=$$cell -r layout/plot_layout.py || exit 1; \
	done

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

# LU.b and wide-metal spacing, measured by the project itself
.PHONY: kit-rules
kit-rules: layout
	@for gds in $(LAYOUTS); do \
		echo "== kit rules: $$gds"; \
		$(PYTHON) layout/kit_rules.py $$gds || exit 1; \
	done

check: all test kit-rules signoff

clean:
	rm -rf build/rtl

# Runs outside CI at the crossings of the supply and temperature ranges
# The mismatch runs simulate two samples at once, and a midscale search
# starts with both ends of its bisection together, so three runs keep the
# machine at four to eight simulations.
.PHONY: crossings
CROSSINGS_CONFIG = crossings/runsar_crossings.toml
CROSSING_CORNERS = ff_1p08V_85C ff_1p32V_m40C ss_1p32V_85C ff_1p32V_85C_wcs ss_1p08V_m40C_bcs
WINDOW_CORNERS = ss_1p08V_m40C ff_1p32V_85C
BOOTSTRAP_CORNERS = tt_1p20V_27C ff_1p32V_85C ss_1p08V_m40C
CROSSING_RUNS ?= convert.mismatch midscale.mismatch \
	$(foreach corner,$(CROSSING_CORNERS),decision.$(corner) convert.$(corner) hold.$(corner)) \
	$(foreach corner,$(WINDOW_CORNERS),testmode_window.$(corner).0 testmode_window.$(corner).255) \
	boost_step.ff_1p32V_85C boost_step.tt_1p20V_27C \
	$(foreach corner,$(BOOTSTRAP_CORNERS),bootstrap.$(corner))
CROSSING_JOBS ?= 3

crossings: rtl
	@mkdir -p build/crossings
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P $(CROSSING_JOBS) -I RUN sh -c '\
		run=$$1; bench=$${run%%.*}; rest=$${run#*.}; corner=$${rest%%.*}; \
		case $$run in \
		*.mismatch) options="--corner tt_1p20V_27C --samples 5 -j 2" ;; \
		testmode_window.*) options="--corner $$corner --at tc=$${rest#*.} --samples 0 -j 1" ;; \
		*) options="--corner $$corner --samples 0 -j 1" ;; \
		esac; \
		echo "== $$run: signoff sim $(CROSSINGS_CONFIG) $$bench $$options"; \
		if signoff sim $(CROSSINGS_CONFIG) $$bench $$options --out build/crossings/$$run \
			> build/crossings/$$run.log 2>&1; then echo "== $$run: done"; \
		else echo "== $$run: FAILED, see build/crossings/$$run.log"; exit 1; fi' sh RUN

# The controller through the kit's OpenROAD flow, with its PD release test and
# its own VDDD current in power-down at ff, 1.32 V, 85 C and while converting
# at tt, 1.15 V, 27 C on the routed netlist, and each current alone after a
# fresh flow (none of them is part of all)
.PHONY: flow powerdown converting
FLOW_NETLIST = build/flow/results/ihp-sg13g2/runsar_sar/base/6_final.cdl

flow:
	$(PYTHON) flow/run_flow.py

powerdown: flow
	$(PYTHON) flow/powerdown.py --netlist $(FLOW_NETLIST)

converting: flow
	$(PYTHON) flow/converting.py --netlist $(FLOW_NETLIST)

# Datasheet plots in doc/, from fresh runs in build/datasheet (not part of all or check)
.PHONY: datasheet-plots
DATASHEET = build/datasheet
DATASHEET_CONFIG = signoff/runsar.toml
# below about 0.5 mV the comparator's own offset can flip one polarity
DATASHEET_LEVELS = 0.5m,1m,2m,5m,10m,20m,50m,100m

datasheet-plots: rtl layout
	rm -rf $(DATASHEET)
	signoff sim $(DATASHEET_CONFIG) model --corner tt_1p20V_27C --samples 0 --out $(DATASHEET)/model
	signoff sim $(DATASHEET_CONFIG) decision --corner tt_1p20V_27C --at small=$(DATASHEET_LEVELS) \
		--samples 0 -j 4 --out $(DATASHEET)/decision_tt
	signoff sim $(DATASHEET_CONFIG) decision --corner ss_1p08V_m40C --at small=$(DATASHEET_LEVELS) \
		--samples 0 -j 4 --out $(DATASHEET)/decision_ss
	signoff sim $(DATASHEET_CONFIG) offset --corner tt_1p20V_27C --samples 30 -j 4 --out $(DATASHEET)/offset
	$(PYTHON) scripts/plot_datasheet.py --model $(DATASHEET)/model/spec/model/tt_1p20V_27C \
		--decision $(DATASHEET)/decision_tt $(DATASHEET)/decision_ss --offset $(DATASHEET)/offset --doc doc

# The converter's transitions away from mid-scale at typical and at slow and
# cold, a table per corner in build/transitions (not part of all or check).
# Each search keeps two simulations running, so the corners run in turn.
.PHONY: transitions
TRANSITIONS = build/transitions
TRANSITION_CORNERS = tt_1p20V_27C ss_1p08V_m40C

transitions: rtl layout
	@mkdir -p $(TRANSITIONS)
	@failed=0; for corner in $(TRANSITION_CORNERS); do \
		echo "== transitions.$$corner: signoff sim $(CROSSINGS_CONFIG) transitions --corner $$corner"; \
		if signoff sim $(CROSSINGS_CONFIG) transitions --corner $$corner --samples 0 -j 1 \
			--out $(TRANSITIONS)/$$corner > $(TRANSITIONS)/$$corner.log 2>&1; then echo "== transitions.$$corner: done"; \
		else echo "== transitions.$$corner: FAILED, see $(TRANSITIONS)/$$corner.log"; failed=1; fi; \
		table=$(TRANSITIONS)/$$corner/spec/transitions/$$corner/transitions.md; \
		if [ -f $$table ]; then cp $$table $(TRANSITIONS)/$$corner.md; cat $$table; fi; \
	done; exit $$failed
