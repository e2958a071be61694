# waspclk build and benches

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/waspclk.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist rtl test loop-tt signoff clean

all: netlist kit-cells rtl layout extracted

rtl: $(BUILD)/cosim/waspclk_ctrl_cosim.so $(BUILD)/synth/waspclk_ctrl.v synth-check

# XSCHEM NETLISTS
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch | $(BUILD)/xschem
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/xschem --netlist_filename $*.spice $<
	test -s $@

$(BUILD)/xschem:
	mkdir -p $@

# KIT CELLS
# C-only extractions of the kit's standard cells from their own layout, as signoff simulates them,
# for the benches run outside signoff.
KIT_CELLS := $(shell sed -n 's/^name = "\(sky130_fd_sc_hd__[a-z0-9_]*\)"$$/\1/p' $(CONFIG))

.PHONY: kit-cells
kit-cells:
	signoff extract $(CONFIG) $(KIT_CELLS)

# LOGIC
RTL := rtl/mash111.sv rtl/waspclk_ctrl.sv
LOGIC_RTL := $(RTL) rtl/waspclk_regs.sv rtl/waspclk_logic.sv
COSIM_RTL := rtl/waspclk_ctrl_cosim.sv $(RTL)

.PHONY: cosim-demo mash-check ctrl-check synth-check logic-power logic-reset logic-bench

$(BUILD)/synth/waspclk_ctrl.v: flow/synth_power.tcl $(RTL)
	mkdir -p $(BUILD)/synth $(BUILD)/work/power
	TMPDIR=/tmp yosys -q -l $(BUILD)/work/power/synth.log -c flow/synth_power.tcl
	test -s $@

logic-power: $(BUILD)/synth/waspclk_ctrl.v flow/logic_power.tcl tb/logic_power_tb.sv budget/logic_power.py
	python3 budget/logic_power.py --period-ns 25 --folder $(BUILD)/work/power/run

# vlnggen names its library after the first .v file, so an .sv-only build comes out as ".so"
$(BUILD)/cosim/waspclk_ctrl_cosim.so: $(COSIM_RTL)
	rm -rf $(BUILD)/cosim/vlnggen
	mkdir -p $(BUILD)/cosim/vlnggen
	cd $(BUILD)/cosim/vlnggen && ngspice vlnggen -- --top-module waspclk_ctrl_cosim \
	  $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1
	test -s $(BUILD)/cosim/vlnggen/.so
	mv $(BUILD)/cosim/vlnggen/.so $@

$(BUILD)/cosim/waspclk_ctrl_cosim.vvp: $(COSIM_RTL)
	mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Wall -Wno-timescale -s waspclk_ctrl_cosim -o $@ $(COSIM_RTL)

cosim-demo: $(BUILD)/cosim/waspclk_ctrl_cosim.so bench/cosim/ctrl_demo.cir bench/cosim/check_demo.py
	rm -f $(BUILD)/cosim/ctrl_demo.txt
	cd $(BUILD)/cosim && ngspice -b ../../bench/cosim/ctrl_demo.cir > ctrl_demo.log 2>&1
	python3 bench/cosim/check_demo.py $(BUILD)/cosim/ctrl_demo.txt

$(BUILD)/tb/mash_check.vvp: tb/mash_check.sv rtl/mash111.sv
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -Wall -Wno-timescale -s mash_check -o $@ $^

mash-check: $(BUILD)/tb/mash_check.vvp
	vvp -n $< > $(BUILD)/tb/mash_check.log; cat $(BUILD)/tb/mash_check.log
	grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(BUILD)/tb/mash_check.log

synth-check: flow/synth_check.ys $(LOGIC_RTL)
	mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth_check.log $<

$(BUILD)/tb/ctrl_check.vvp: tb/ctrl_check.sv $(LOGIC_RTL)
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -Wall -Wno-timescale -s ctrl_check -o $@ $^

ctrl-check: $(BUILD)/tb/ctrl_check.vvp
	vvp -n $< > $(BUILD)/tb/ctrl_check.log; tail -n 3 $(BUILD)/tb/ctrl_check.log
	grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(BUILD)/tb/ctrl_check.log

logic-reset: tb/reset_check.sv $(LOGIC_RTL) bench/logic_reset.py
	python3 bench/logic_reset.py --folder $(BUILD)/work/logic_reset

# The bench refuses to run without the two sign-off variables, which it only checks for.
logic-bench: $(COSIM_RTL)
	SIGNOFF_NETLIST=none SIGNOFF_HEADER=none python3 bench/logic.py --folder $(BUILD)/work/logic/run

# OPENROAD FLOW
.PHONY: flow
flow:
	flow/orfs.sh

# TESTS
test: mash-check ctrl-check logic-reset
	python3 -m pytest -q tests

# MAIN JOB
# The model's cold starts and calibration through the logic bench, then the two-run loop at tt,
# whose runs report their simulated time while ngspice works.
loop-tt: all logic-bench
	python3 bench/progress.py $(BUILD)/loop-tt/spec/loop/tt/progress.txt -- \
	  signoff sim $(CONFIG) loop --corner tt --out $(BUILD)/loop-tt

# LONG RUNS, OUTSIDE CI
# The model and the loop bench at one corner as CI runs them, and the whole transistor loop.
.PHONY: model-tt loop-ss loop-ff loop-whole-tt loop-whole-ss loop-whole-ff loop-ss-cold crossings \
        bias-mismatch fault-model fault-vco sweep-spread
model-tt: all
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/model-tt

loop-ss loop-ff: loop-%: all
	signoff sim $(CONFIG) loop --corner $* --out $(BUILD)/loop-$*

loop-whole-tt loop-whole-ss loop-whole-ff: loop-whole-%: all
	LOOP_FORM=whole signoff sim $(CONFIG) loop --corner $* --out $(BUILD)/loop-whole-$*

# The two-run loop at the slow and cold crossing (ss, 1.71 V, -40 C, high passives) with 9.5 uA
# into the bias leaf, at N.f 25.0 in band 15, recorded in doc/loop_ss_cold.txt, a failure too.
LOOP_SS_COLD := $(BUILD)/loop-ss-cold
loop-ss-cold: all
	rm -f $(LOOP_SS_COLD).log
	git diff --quiet HEAD -- xschem spice bench signoff; changed=$$?; \
	LOOP_IBIAS=9.5e-6 LOOP_RATIO=25 LOOP_BAND=15 signoff sim $(CONFIG) loop --corner ss --at temp=-40 \
	  --out $(LOOP_SS_COLD) > $(LOOP_SS_COLD).log 2>&1; status=$$?; \
	{ echo "Generated by make loop-ss-cold from one signoff sim run of the loop bench. Do not edit."; echo; \
	  [ $$changed = 0 ] || echo "run with uncommitted changes to the design or benches"; \
	  echo "ss transistors, 1.71 V, -40 C, high resistors and capacitors, 9.5 uA into the bias leaf,"; \
	  echo "N.f 25.0 in band 15, exit status $$status"; \
	  echo; echo "SIGNOFF SIM"; cat $(LOOP_SS_COLD).log; \
	  echo; echo "BENCH FIGURES"; grep -h -E '^[a-z_0-9]+ = ' $(LOOP_SS_COLD)/spec/loop/*/command.log; \
	} > doc/loop_ss_cold.txt; exit $$status

# Each block's shortest bench at the crossings, recorded in doc/crossings.txt, failures too.
crossings: netlist
	python3 bench/crossings.py --jobs 2

# Copy error of the bias leaf over 30 mismatch samples, recorded in doc/bias_mismatch.txt.
bias-mismatch: netlist
	python3 bench/bias_mismatch.py

# The model bench on a clean copy and on a copy with the pump fault, recorded in doc/fault_model.txt.
fault-model:
	python3 bench/fault_model.py --corner tt

# The vco bench on a clean copy and on a copy with the VCO fault at every corner, recorded in doc/fault_vco.txt.
fault-vco:
	python3 bench/fault_vco.py --jobs 3

# The model bench's charge sweep at one control level, at the bench's settings and at reltol 1e-5
# with a 50 ps step, recorded in doc/sweep_spread_CORNER.txt, a missed figure too.
CORNER ?= ff
LEVEL ?= 0.85
sweep-spread: netlist extracted
	python3 bench/sweep_spread.py --corner $(CORNER) --level $(LEVEL)

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := pdvc_pump

.PHONY: layout
layout: $(patsubst %,$(BUILD)/layout/%.png,$(LAYOUT_CELLS))

.PRECIOUS: $(BUILD)/layout/%.gds

# Magic exits 0 after an error in its script, so the recipe checks that the GDS was written.
$(BUILD)/layout/%.gds: layout/pdvc_pump.tcl
	mkdir -p $(BUILD)/layout
	LAYOUT_CELL=$* LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/pdvc_pump.tcl < /dev/null > $(BUILD)/layout/$*.log 2>&1
	test -s $@

$(BUILD)/layout/%.png: $(BUILD)/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# EXTRACTED CELL
# Magic's C-only extraction of pdvc_pump through signoff, with its parallel units merged into
# one instance each, because the loop's benches run three times slower on the units.
.PHONY: extracted
extracted: $(BUILD)/extracted/pdvc_pump_merged.spice

$(BUILD)/extracted/pdvc_pump_merged.spice: $(BUILD)/layout/pdvc_pump.gds $(BUILD)/xschem/pdvc_pump.spice layout/merge_units.py
	signoff extract signoff/pdvc_pump.toml pdvc_pump
	python3 layout/merge_units.py $(BUILD)/extracted/pdvc_pump.spice $@

# RECORDED RUNS AND DATASHEET
# make record-run RUN=<a build/signoff folder> NAME=ci-<commit> copies the run's text records into
# doc/runs/NAME, draws the plots from its run folders, and generates the README's results table and
# the datasheet from the record. The datasheet fails while doc/logic.rst has no register map.
RUN ?= build/signoff
NOISE_RUN = $(RUN)/waspclk/spec/model/tt

.PHONY: record-run datasheet results-table
record-run:
	@test -n "$(NAME)" || { echo "record-run needs NAME, for example NAME=ci-b9e8c90" >&2; exit 1; }
	python3 doc/record_run.py $(RUN) doc/runs/$(NAME)
	python3 doc/plots.py --runs $(RUN)/waspclk/spec --loop $(RUN)/waspclk/spec/loop/tt
	if [ -f $(NOISE_RUN)/phase_noise.csv ]; then python3 doc/plots.py --noise $(NOISE_RUN); \
	else rm -f doc/plots/phase_noise_tt.png; echo "no phase_noise.csv in $(NOISE_RUN), so no phase noise plot"; fi
	python3 doc/datasheet.py doc/runs/$(NAME) --readme-only
	python3 doc/datasheet.py doc/runs/$(NAME)

datasheet results-table:
	@test -n "$(NAME)" || { echo "$@ needs NAME, the record in doc/runs" >&2; exit 1; }
	python3 doc/datasheet.py doc/runs/$(NAME) $(if $(filter results-table,$@),--readme-only)

# SIGN-OFF
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
