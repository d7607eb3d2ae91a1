# kaogmtank build: leaf netlists, the band-select RTL for d_cosim, tests and benches

export PDK := ihp-sg13g2
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gm_feedback gm_direct tail_source coarse_bank v2i_pair v2i_sink out_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kaogmtank.toml
CORNER ?= tt

.PHONY: all netlists rtl flow test logic rule-check typical signoff blocks layout plot crossings device-voltages fine-sweep mismatch pair-budget rc-extract rc-run clean

all: netlists rtl layout

# LEAF NETLISTS
# xschem starts too quickly in parallel and can cut a netlist short, so the
# undo buffer is kept in memory and cells are netlisted one at a time.
.NOTPARALLEL: netlists
netlists: $(NETLISTS)

# The bank, the tail mirror and the direct pair are typed out by their
# scripts; each script and the layout script read the same size table.
GEN := xschem/gen/sheet.py xschem/gen/size_table.py
xschem/coarse_bank.sch: xschem/gen/coarse_bank.py xschem/gen/bank_sizes.py xschem/gen/coarse_bank_sizes.tsv $(GEN)
	cd xschem/gen && python3 coarse_bank.py ../coarse_bank.sch

xschem/tail_source.sch: xschem/gen/tail_source.py xschem/gen/core_sizes.py xschem/gen/tail_source_sizes.tsv $(GEN)
	cd xschem/gen && python3 tail_source.py ../tail_source.sch

xschem/gm_direct.sch: xschem/gen/gm_direct.py xschem/gen/core_sizes.py xschem/gen/gm_direct_sizes.tsv $(GEN)
	cd xschem/gen && python3 gm_direct.py ../gm_direct.sch

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath build/xschem) -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; exit 1; }

# DRAWN CORE
# The LVS schematic is the core level with the four drawn leaves under it.
CORE_LEAVES := gm_feedback gm_direct tail_source coarse_bank
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/vco_core.gds build/spice/vco_core.spice build/extracted/vco_core_merged.spice

# The kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names, so builds running side by side (the layout faults)
# each get their own.
build/layout/vco_core.gds: layout/vco_core.py xschem/gen/size_table.py xschem/gen/bank_sizes.py \
  xschem/gen/coarse_bank_sizes.tsv xschem/gen/core_sizes.py xschem/gen/gm_direct_sizes.tsv \
  xschem/gen/tail_source_sizes.tsv
	@mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) klayout -zz -r layout/vco_core.py

build/spice/vco_core.spice: spice/vco_core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/spice
	cat $^ > $@

# Magic's netlist holds every finger as a device; the simulated one merges them.
build/extracted/vco_core_merged.spice: build/layout/vco_core.gds build/spice/vco_core.spice layout/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml vco_core
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/vco_core.spice $@

plot: doc/vco_core_layout.png

doc/vco_core_layout.png: build/layout/vco_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# RTL FOR D_COSIM
rtl: build/rtl/band_select.vvp

build/rtl/band_select.vvp: rtl/band_select.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# STOCK OPENROAD FLOW FOR BAND_SELECT
flow:
	tclsh flow/run.tcl build/flow

# TESTS OF THE MEASUREMENT SCRIPTS
test:
	tclsh tests/run.tcl

# BAND-SELECT BENCHES ON THE MODEL
logic:
	@test -n "$(PARAMS)" || { echo "usage: make logic PARAMS=FILE"; exit 1; }
	tclsh meas/logic.tcl $(PARAMS)

# OWN RULE CHECKS
rule-check:
	$(PYTHON_EXE) layout/rule_check.py build/layout/vco_core.gds vco_core

# WHOLE CIRCUIT AT ONE CORNER
# The tune bench's mismatch samples stay with make mismatch and CI.
typical: all
	signoff sim $(CONFIG) bandsel --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) tune --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) power --corner $(CORNER) --samples 0

signoff: all
	signoff run $(CONFIG)

# BLOCK CHARACTERISATION
# Recorded runs behind the design review: the V-to-I sweep, the split sweep and
# each block's capacitance on the tank, at the corners named.
BLOCK_BENCHES := v2i_dc split_sweep bank_cap buffer_ac tail_dc
BLOCK_CORNERS := tt slow_cold fast_hot
blocks: all
	@for bench in $(BLOCK_BENCHES); do for corner in $(BLOCK_CORNERS); do \
	  signoff sim benches/blocks/blocks.toml $$bench --corner $$corner || exit 1; done; done

# RUNS OUTSIDE CI, RECORDED IN doc/design_notes.md
# Crossings of the specification's ranges, each block's shortest bench and the
# short whole-circuit benches (schematic); device voltages and bias headroom at
# the three corners, at trim 7 and at ff -40 C (schematic); the 10 mV Kvco sweep
# at the three corners and 30 mismatch samples of the tune bench at tt
# (extracted core); the fine range by mechanism at the three corners (extracted
# core); tune and startup at slow_cold on the core extracted with wire
# resistance, and its small-signal loop gain.
CROSSING_BENCHES := v2i_dc tail_dc bank_cap buffer_ac pair_cap loop startup core
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_passives_fast fast_passives_slow
crossings: all
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/blocks/blocks.toml $$bench --corner $$corner || exit 1; done; done

# Each signoff run empties its folder, so every corner's tables are kept apart.
VOLTAGE_CORNERS := $(BLOCK_CORNERS) slow_cold_trim7 fast_hot_trim7 fast_cold fast_cold_trim7
VOLTAGE_RUNS := build/signoff/blocks.sim.device_voltages/spec/device_voltages
device-voltages: all
	@for corner in $(VOLTAGE_CORNERS); do \
	  signoff sim benches/blocks/blocks.toml device_voltages --corner $$corner || exit 1; \
	  mkdir -p build/device_voltages/$$corner; \
	  cp $(VOLTAGE_RUNS)/$$corner/post.log $(VOLTAGE_RUNS)/$$corner/headroom.txt \
	    $(VOLTAGE_RUNS)/$$corner/peaks.txt build/device_voltages/$$corner/ || exit 1; done

fine-sweep: all
	@for corner in $(BLOCK_CORNERS); do \
	  signoff sim benches/blocks/extracted.toml fine_sweep --corner $$corner || exit 1; done

mismatch: all
	signoff sim $(CONFIG) tune --corner tt --samples 30

# Each corner runs the pairs on the RF and the plain model, each with the
# transformer as drawn and with its secondary shorted, and the design once more
# with the direct sources joined, one simulation a corner.
pair-budget: all
	signoff sim benches/blocks/extracted.toml pair_budget --corner tt,slow_cold,fast_hot -j 3 --out build/runs/pair_budget

# Magic's RC netlist gives every finger its own nodes; layout/reduce_rc.py ties
# each device's fingers together at its terminals before the run.
rc-extract: layout
	signoff extract layout/extract_rc.toml vco_core --to build/extracted_rc --out build/signoff/extract_rc
	cd layout && $(PYTHON_EXE) reduce_rc.py ../build/extracted_rc/vco_core.spice ../build/extracted_rc/vco_core_reduced.spice

rc-run: all rc-extract
	signoff sim benches/blocks/extracted_rc.toml loop_gain tune startup --corner slow_cold

clean:
	rm -rf build
