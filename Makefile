# umbraslicer build and test targets

ROOT      := $(abspath .)
RTL       := rtl/umbraslicer_cal.sv
COSIM_DIR := build/cosim
LOGIC_DIR := build/logic
SMOKE_DIR := build/cosim/smoke
PDK_ROOT  ?= /opt/pdk
OSDI_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

.PHONY: all model yield cosim cosim-smoke logic-bench logic-build flow gates includes function test signoff mismatch calib-sample layout layout-rules layout-plot plots clean

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: cosim logic-build gates model

# Stock OpenROAD flow on the logic
FLOW_DIR     := build/flow
FLOW_RESULTS := $(FLOW_DIR)/results/ihp-sg13g2/umbraslicer_cal/base

flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: $(RTL) $(wildcard flow/*) scripts/flow_figures.py
	@flow/run.sh $(FLOW_DIR) || { rm -f $@; exit 1; }

# Behavioural model for ngspice's OSDI
MODEL_BUILD := build/model

model: $(MODEL_BUILD)/umbraslicer.osdi

$(MODEL_BUILD)/umbraslicer.osdi: model/umbraslicer.va
	@echo "model: compiling model/umbraslicer.va with OpenVAF"
	@mkdir -p $(MODEL_BUILD)
	@rm -f $@
	@openvaf model/umbraslicer.va -o $@ > $(MODEL_BUILD)/openvaf.log 2>&1 || { cat $(MODEL_BUILD)/openvaf.log; exit 1; }
	@test -f $@ || { cat $(MODEL_BUILD)/openvaf.log; exit 1; }

# Gate netlist of the logic for the sleep bench
# The flow's final netlist, with its buffers, tie cells and clock tree, is
# written on the kit's cell SPICE with a supply for each leakage group. The
# flow leaves its fill cells, which hold no transistors, out of that netlist.
# The Liberty only gives the cells' pins.
GATES_DIR  := build/gates
LIBERTY    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
GATE_PORTS := clk rst_n en cal_req slice trim0 trim1 trim2 trim3 trim4 cal ready

gates: $(GATES_DIR)/umbraslicer_cal_gates.spice

$(GATES_DIR)/umbraslicer_cal.json: $(FLOW_RESULTS)/6_final.v
	@echo "gates: reading the flow's final netlist"
	@mkdir -p $(GATES_DIR)
	@yosys -q -l $(GATES_DIR)/yosys.log -p "read_liberty -lib $(LIBERTY); read_verilog $<; \
		hierarchy -check -top umbraslicer_cal; splitnets -ports; write_json $@" > /dev/null

$(GATES_DIR)/umbraslicer_cal_gates.spice: $(GATES_DIR)/umbraslicer_cal.json scripts/gate_netlist.py
	@python3 scripts/gate_netlist.py $< $(CELL_SPICE) $@ --groups --ports "$(GATE_PORTS)"

logic-build: $(LOGIC_DIR)/bench/Vumbraslicer_cal $(LOGIC_DIR)/reset_test.vvp

# Regenerate the PRBS7 sources
# Each include names the command that wrote it on its second line.
includes:
	python3 scripts/prbs.py
	python3 scripts/prbs.py --t-start-ns 300 --stop-ns 800 --output benches/prbs7_calib.inc

# Main job, the receiver calibrating and slicing PRBS7 at the typical corner
# The bench holds the drawn core, so the layout comes first.
function: cosim layout
	signoff sim signoff/umbraslicer.toml function --corner tt --out build/function

# Mismatch record of the untrimmed trip point
# Sample N of every corner is drawn with seed N, so the record and
# calib-sample agree without a --seed.
MISMATCH_CONFIG  ?= signoff/umbraslicer.toml
MISMATCH_CORNERS ?= tt slow fast
MISMATCH_SAMPLES ?= 300
MISMATCH_JOBS    ?= 8
MISMATCH_DIR     ?= build/mismatch
MISMATCH_DOC     ?= doc/mismatch.rst

mismatch:
	@mkdir -p $(MISMATCH_DIR)
	@for corner in $(MISMATCH_CORNERS); do \
		echo "mismatch: $(MISMATCH_SAMPLES) samples of trip at $$corner"; \
		signoff sim $(MISMATCH_CONFIG) trip --corner $$corner --samples $(MISMATCH_SAMPLES) \
			--out $(MISMATCH_DIR)/$$corner -j $(MISMATCH_JOBS) > $(MISMATCH_DIR)/$$corner.log 2>&1 \
			|| { tail -20 $(MISMATCH_DIR)/$$corner.log; exit 1; }; \
		echo "mismatch: trim range at $$corner"; \
		signoff sim $(MISMATCH_CONFIG) trim --corner $$corner --at vref=0.6 \
			--out $(MISMATCH_DIR)/trim_$$corner -j 1 > $(MISMATCH_DIR)/trim_$$corner.log 2>&1 \
			|| { tail -20 $(MISMATCH_DIR)/trim_$$corner.log; exit 1; }; \
	done
	@python3 scripts/mismatch.py record --samples $(MISMATCH_SAMPLES) \
		--command-line "make mismatch MISMATCH_CORNERS='$(MISMATCH_CORNERS)' MISMATCH_SAMPLES=$(MISMATCH_SAMPLES)" \
		--output $(MISMATCH_DOC) \
		$(foreach corner,$(MISMATCH_CORNERS),$(corner)=$(MISMATCH_DIR)/$(corner)/spec/values.csv) \
		$(foreach corner,$(MISMATCH_CORNERS),--trim $(corner)=$(MISMATCH_DIR)/trim_$(corner)/spec/values.csv)

# One mismatch sample of the calib bench
# signoff runs the nominal deck, which then gets the kit's mismatch sections
# and the sample's seed, as signoff gives them to a sample, and runs again.
CORNER           ?= slow
VREF             ?= 0.6
CALIB_SAMPLE_DIR ?= build/calib_sample
SAMPLE_RUN       := $(CORNER)_vref_$(VREF)
SAMPLE_DIR       := $(CALIB_SAMPLE_DIR)/$(SAMPLE_RUN)

calib-sample: cosim
	@test -n "$(SAMPLE)" || { echo "calib-sample: give SAMPLE=N, the sample's seed"; exit 1; }
	@echo "calib-sample: nominal calib at $(CORNER), vref $(VREF) V"
	@mkdir -p $(dir $(SAMPLE_DIR))
	@signoff sim $(MISMATCH_CONFIG) calib --corner $(CORNER) --at vref=$(VREF) --samples 0 --out $(SAMPLE_DIR) -j 1 \
		> $(SAMPLE_DIR).log 2>&1 || { tail -20 $(SAMPLE_DIR).log; exit 1; }
	@test -f $(SAMPLE_DIR)/spec/calib/$(SAMPLE_RUN)/run.sp \
		|| { echo "calib-sample: no run $(SAMPLE_RUN) in $(SAMPLE_DIR)/spec/calib"; exit 1; }
	@rm -rf $(SAMPLE_DIR)/sample_$(SAMPLE)
	@mkdir -p $(SAMPLE_DIR)/sample_$(SAMPLE)
	@cp $(SAMPLE_DIR)/spec/calib/$(SAMPLE_RUN)/cells.spice $(SAMPLE_DIR)/sample_$(SAMPLE)/
	@python3 scripts/mismatch.py sample --deck $(SAMPLE_DIR)/spec/calib/$(SAMPLE_RUN)/run.sp \
		--seed $(SAMPLE) --output $(SAMPLE_DIR)/sample_$(SAMPLE)/run.sp
	@echo "calib-sample: sample $(SAMPLE) of calib at $(CORNER), vref $(VREF) V"
	@cd $(SAMPLE_DIR)/sample_$(SAMPLE) && SPICE_USERINIT_DIR=$(abspath $(SAMPLE_DIR))/spice \
		ngspice -b run.sp > run.log 2>&1 || { tail -30 run.log; exit 1; }
	@grep -E '^(offset_|code_after|pad_charge|inp_excursion)' $(SAMPLE_DIR)/sample_$(SAMPLE)/run.log
	@grep -q -E '^offset_after_mv = [-+0-9.]' $(SAMPLE_DIR)/sample_$(SAMPLE)/run.log \
		&& grep -q -E '^code_after = [-+0-9.]' $(SAMPLE_DIR)/sample_$(SAMPLE)/run.log \
		|| { echo "calib-sample: no offset or code after trim in $(SAMPLE_DIR)/sample_$(SAMPLE)/run.log"; exit 1; }

# Calibration yield on the model
# The model bench runs first at each corner, and the yield reads the model's
# parameters from the values it writes. The wakes run in batches, at most two
# ngspice processes at a time.
YIELD_CORNERS ?= tt slow fast
YIELD_WAKES   ?= 10000
YIELD_JOBS    ?= 2
YIELD_DIR     ?= build/yield
YIELD_DOC     ?= doc/yield.rst

yield: cosim model
	@mkdir -p $(YIELD_DIR)
	@for corner in $(YIELD_CORNERS); do \
		echo "yield: model bench at $$corner"; \
		signoff sim $(MISMATCH_CONFIG) model --corner $$corner --out $(YIELD_DIR)/model_$$corner -j 1 \
			> $(YIELD_DIR)/model_$$corner.log 2>&1 || { tail -20 $(YIELD_DIR)/model_$$corner.log; exit 1; }; \
		grep -q '^model_delay_ns = ' $(YIELD_DIR)/model_$$corner/spec/model/$${corner}_vref_0.6/command.log \
			|| { tail -20 $(YIELD_DIR)/model_$$corner.log; exit 1; }; \
		echo "yield: $(YIELD_WAKES) wakes at $$corner"; \
		rm -rf $(YIELD_DIR)/wakes_$$corner; \
		python3 scripts/yield_record.py run --corner $$corner --wakes $(YIELD_WAKES) --jobs $(YIELD_JOBS) \
			--bench $(YIELD_DIR)/model_$$corner --work $(YIELD_DIR)/wakes_$$corner --output $(YIELD_DIR)/$$corner.csv; \
	done
	@python3 scripts/yield_record.py document \
		--command-line "make yield YIELD_CORNERS='$(YIELD_CORNERS)' YIELD_WAKES=$(YIELD_WAKES)" \
		--output $(YIELD_DOC) $(foreach corner,$(YIELD_CORNERS),$(corner)=$(YIELD_DIR)/$(corner).csv) \
		$(foreach corner,$(YIELD_CORNERS),--parameters $(corner)=$(YIELD_DIR)/model_$(corner)/spec/values.csv)

# Drawn core, its own rule measurements and its picture
LAYOUT_DIR ?= build/layout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUT_DIR)/slicer_core.gds

# Magic exits with 0 after a Tcl error, hence the test for the GDS.
$(LAYOUT_DIR)/slicer_core.gds: layout/slicer_core.tcl
	@echo "layout: drawing slicer_core in Magic"
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	@LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/slicer_core.tcl \
		< /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -f $@ || { grep -i -B2 -A5 error $(LAYOUT_DIR)/magic.log | tail -20; exit 1; }
	@grep '^slicer_core:' $(LAYOUT_DIR)/magic.log

layout-rules: $(LAYOUT_DIR)/slicer_core.gds
	$(PYTHON_EXE) layout/rules.py $<

layout-plot: $(LAYOUT_DIR)/slicer_core.gds
	$(PYTHON_EXE) layout/plot.py $< --output doc/slicer_core_layout.png

# Datasheet plots
# PLOTS_SIGNOFF may list several folders, for example the --out folders of
# signoff sim runs, each laid out as a sign-off run.
PLOTS_SIGNOFF ?= build/signoff/umbraslicer
PLOTS_YIELD   ?= build/yield
PLOTS_OPTIONS ?=

plots: layout-plot
	python3 scripts/plots.py $(foreach run,$(PLOTS_SIGNOFF),--signoff $(run)) \
		--mismatch $(MISMATCH_DIR) --mismatch-samples $(MISMATCH_SAMPLES) --yield $(PLOTS_YIELD) $(PLOTS_OPTIONS)

# Tests, then the whole sign-off of every configuration
test: all
	python3 -m pytest -q tests
	$(MAKE) -s signoff

signoff: cosim layout layout-rules
	@for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending

# d_cosim library of the logic
# vlnggen names the library after the first .v argument and builds in the
# current folder, so it runs in build/cosim with the wrapper first. It exits
# with 0 on failure, hence the test for the library.
cosim: $(COSIM_DIR)/umbraslicer_cal_cosim.so

$(COSIM_DIR)/umbraslicer_cal_cosim.so: rtl/umbraslicer_cal_cosim.v $(RTL)
	mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/umbraslicer_cal_cosim_obj_dir $@
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module umbraslicer_cal_cosim \
		$(ROOT)/rtl/umbraslicer_cal_cosim.v $(ROOT)/$(RTL) > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -f $@ || { tail -30 $(COSIM_DIR)/vlnggen.log; exit 1; }

# Smoke test of the d_cosim build
# Copies of the deck and of benches/logic.inc get $ROOT replaced.
cosim-smoke: $(COSIM_DIR)/umbraslicer_cal_cosim.so tests/cases/cosim_smoke.sp benches/logic.inc
	@rm -rf $(SMOKE_DIR)
	@mkdir -p $(SMOKE_DIR)/benches
	@printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/psp103.osdi\nosdi %s/r3_cmc.osdi\n' \
		$(OSDI_DIR) $(OSDI_DIR) > $(SMOKE_DIR)/.spiceinit
	@sed 's|\$$ROOT|$(ROOT)|g' benches/logic.inc > $(SMOKE_DIR)/benches/logic.inc
	@sed 's|\$$ROOT|$(ROOT)|g' tests/cases/cosim_smoke.sp > $(SMOKE_DIR)/cosim_smoke.sp
	@echo "cosim smoke: running ngspice on tests/cases/cosim_smoke.sp"
	@cd $(SMOKE_DIR) && ngspice -b cosim_smoke.sp > run.log 2>&1 \
		|| { grep -v 'Model issue' run.log | tail -30; exit 1; }
	@grep '^smoke_' $(SMOKE_DIR)/run.log

# Logic bench
# The reset test runs first and its count is printed last, after the
# bench's own count.
$(LOGIC_DIR)/bench/Vumbraslicer_cal: $(RTL) tests/logic/bench.cpp
	@echo "logic bench: building with Verilator"
	@mkdir -p $(LOGIC_DIR)
	@verilator --cc --exe --build -j 2 -Wall --Mdir $(LOGIC_DIR)/bench \
		--top-module umbraslicer_cal $(RTL) tests/logic/bench.cpp > $(LOGIC_DIR)/verilator.log 2>&1 \
		|| { tail -30 $(LOGIC_DIR)/verilator.log; exit 1; }

$(LOGIC_DIR)/reset_test.vvp: $(RTL) tests/logic/reset_test.sv
	@echo "reset test: building with Icarus Verilog"
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -o $@ -s reset_test tests/logic/reset_test.sv $(RTL)

# Trim sign for the logic bench's slicer model
# A DC run of the receiver at tt on the kit's typical models, at codes +1
# and -0. The bench reads the two trip points from trim_sign.txt.
TRIM_SIGN_DIR := $(LOGIC_DIR)/trim_sign
MODELS        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
CIRCUITS      := $(wildcard circuits/*.spice)

$(TRIM_SIGN_DIR)/trim_sign.txt: tests/cases/trim_sign.sp $(CIRCUITS)
	@echo "trim sign: running ngspice on tests/cases/trim_sign.sp at tt"
	@rm -rf $(TRIM_SIGN_DIR)
	@mkdir -p $(TRIM_SIGN_DIR)
	@printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/psp103.osdi\nosdi %s/r3_cmc.osdi\n' \
		$(OSDI_DIR) $(OSDI_DIR) > $(TRIM_SIGN_DIR)/.spiceinit
	@{ printf '.lib %s/cornerMOSlv.lib mos_tt\n.lib %s/cornerRES.lib res_typ\n.lib %s/cornerCAP.lib cap_typ\n' \
		$(MODELS) $(MODELS) $(MODELS); printf '.include %s\n' $(CELL_SPICE) $(abspath $(CIRCUITS)); } \
		> $(TRIM_SIGN_DIR)/header.spice
	@cp tests/cases/trim_sign.sp $(TRIM_SIGN_DIR)/trim_sign.sp
	@cd $(TRIM_SIGN_DIR) && ngspice -b trim_sign.sp > run.log 2>&1 \
		|| { grep -v 'Model issue' run.log | tail -30; exit 1; }
	@! grep -i -E '^\s*error|no such variable|simulation\(s\) aborted|timestep too small' $(TRIM_SIGN_DIR)/run.log \
		|| { echo "trim sign: ngspice reported errors in $(TRIM_SIGN_DIR)/run.log"; exit 1; }
	@grep -E '^trip_(plus1|minus0)_mv = ' $(TRIM_SIGN_DIR)/run.log > $@.part \
		|| { echo "trim sign: no trip points in $(TRIM_SIGN_DIR)/run.log"; exit 1; }
	@mv $@.part $@

logic-bench: $(LOGIC_DIR)/bench/Vumbraslicer_cal $(LOGIC_DIR)/reset_test.vvp $(TRIM_SIGN_DIR)/trim_sign.txt
	@vvp -n $(LOGIC_DIR)/reset_test.vvp | tee $(LOGIC_DIR)/reset.log | grep -v '^reset_unknowns = '
	@$(LOGIC_DIR)/bench/Vumbraslicer_cal $(TRIM_SIGN_DIR)/trim_sign.txt
	@grep '^reset_unknowns = ' $(LOGIC_DIR)/reset.log

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR) $(FLOW_DIR) $(GATES_DIR)
