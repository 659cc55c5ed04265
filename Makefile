# ----------------------------------------------------------------------------
# Makefile    Builds netlists, logic models and benches
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := bias_npn xo_pierce xo_alc xo_slicer cl1_switch dac_array integrator comparator
NETLISTS   := $(CELLS:%=$(BUILD)/xschem/%.spice)

# ============================================================================
# Top targets
# ============================================================================

.PHONY: all netlists cosim synth setup test whole signoff-full signoff-whole clean
all: netlists cosim synth

setup:
	python3 -m pip install -q -r requirements.txt

test: all setup
	python3 -m pytest -q tests

# whole circuit at typical with its crystal; WHOLE_CLOCKS=256 for the long run
WHOLE_CLOCKS ?= 8
whole: all
	signoff sim signoff/elmtick.toml tcxo_smoke --corner tt --at clocks=$(WHOLE_CLOCKS) \
	    --out $(BUILD)/whole | tee $(BUILD)/whole.log

# Long sets, each run named by its commit, so the tree must be clean.
CLEAN_TREE = test -z "$$(git status --porcelain)" || \
	{ echo "make: commit or stash the changes first, a long run names its commit" >&2; exit 1; }

signoff-full:
	@$(CLEAN_TREE)
	$(MAKE) all
	signoff run signoff/elmtick.toml -D variant=full --out $(BUILD)/signoff/full \
	    | tee $(BUILD)/full.signoff.log

signoff-whole:
	@$(CLEAN_TREE)
	$(MAKE) all
	signoff run signoff/elmtick.toml -D variant=whole --out $(BUILD)/signoff/whole \
	    | tee $(BUILD)/whole.signoff.log

netlists: $(NETLISTS)

cosim: $(BUILD)/cosim/tcxo_ctrl_cosim.so

synth: $(BUILD)/synth/tcxo_ctrl.spice

# ============================================================================
# Schematics to SPICE
# ============================================================================

# xschem needs its ~/.xschem folder, and parallel runs keep undo in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set netlist_dir $(abspath $(@D))' \
	    -o $(abspath $(@D)) $(notdir $<)
	@test -s $@

# ============================================================================
# Logic for ngspice's d_cosim
# ============================================================================

# vlnggen names the library after the first .v file it is given.
$(BUILD)/cosim/%.so: benches/cosim/%.sv rtl/tcxo_ctrl.sv
	@mkdir -p $(@D)
	rm -rf $(BUILD)/cosim/$*_obj_dir
	cp $< $(BUILD)/cosim/$*.v
	cd $(BUILD)/cosim && ngspice vlnggen $*.v $(abspath rtl/tcxo_ctrl.sv) > $*.log 2>&1
	@test -s $@ || (tail -20 $(BUILD)/cosim/$*.log; false)
	grep -q 'VL_DATA(8,timing,7,0)' $(BUILD)/cosim/$*_obj_dir/outputs.h
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' $(BUILD)/cosim/$*_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' ')" = "timing steer steer_b dump "

# ============================================================================
# Logic as sg13g2 cells at transistor level
# ============================================================================

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
WIRE_LOAD     := 5f
CELL_LOAD     := 1f

# abc hangs where TMPDIR is long or TERM is unset.
$(BUILD)/synth/tcxo_ctrl.v: rtl/tcxo_ctrl.sv flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm yosys -q -l $(BUILD)/synth/yosys.log -c flow/synth.tcl -- $@

$(BUILD)/synth/tcxo_ctrl.spice: $(BUILD)/synth/tcxo_ctrl.v flow/netlist_to_spice.py
	python3 flow/netlist_to_spice.py --wire-load $(WIRE_LOAD) --cell-load $(CELL_LOAD) $< $(STDCELL_SPICE) $@

clean:
	rm -rf $(BUILD)
