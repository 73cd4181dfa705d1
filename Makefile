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

.PHONY: all cosim cosim-smoke logic-bench logic-build synth includes function test signoff clean

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: cosim logic-build synth

# Gate netlist of the logic for the sleep bench
# The typical Liberty only chooses the cells. The bench runs their SPICE.
SYNTH_DIR := build/synth
LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

synth: $(SYNTH_DIR)/umbraslicer_cal_gates.spice

$(SYNTH_DIR)/umbraslicer_cal.json: $(RTL)
	@echo "synth: mapping the logic to sg13g2_stdcell"
	@mkdir -p $(SYNTH_DIR)
	@yosys -q -l $(SYNTH_DIR)/yosys.log -p "read_slang $(RTL); synth -top umbraslicer_cal -flatten; \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
		hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; splitnets -ports; opt_clean -purge; \
		stat -liberty $(LIBERTY); write_json $@" > /dev/null

$(SYNTH_DIR)/umbraslicer_cal_gates.spice: $(SYNTH_DIR)/umbraslicer_cal.json scripts/gate_netlist.py
	@python3 scripts/gate_netlist.py $< $(CELL_SPICE) $@

logic-build: $(LOGIC_DIR)/bench/Vumbraslicer_cal $(LOGIC_DIR)/reset_test.vvp

# Regenerate the PRBS7 sources
# Each include names the command that wrote it on its second line.
includes:
	python3 scripts/prbs.py
	python3 scripts/prbs.py --t-start-ns 300 --stop-ns 1887.5 --output benches/prbs7_calib.inc

# Main job, the receiver calibrating and slicing PRBS7 at the typical corner
function: cosim
	signoff sim signoff/umbraslicer.toml function --corner tt

# Tests, then the whole sign-off of every configuration
test: all
	python3 -m pytest -q tests
	$(MAKE) -s signoff

signoff: cosim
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

logic-bench: $(LOGIC_DIR)/bench/Vumbraslicer_cal $(LOGIC_DIR)/reset_test.vvp
	@vvp -n $(LOGIC_DIR)/reset_test.vvp | tee $(LOGIC_DIR)/reset.log | grep -v '^reset_unknowns = '
	@$(LOGIC_DIR)/bench/Vumbraslicer_cal
	@grep '^reset_unknowns = ' $(LOGIC_DIR)/reset.log

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR) $(SYNTH_DIR)
