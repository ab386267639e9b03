SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/vanflash.toml
CELLS := ladder comparator trim_array sr_latch trim_mux clock_branch clock_branch_short clock_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/trim_search_cosim.so
RTL := rtl/trim_search.sv rtl/trim_search_cosim.sv
SEQUENCES := tests/cases/staircase.spice tests/cases/conversion.spice

.PHONY: all build netlists cosim conversion test unit signoff kickback whole-trim model conversion-ss-cold crossed clean

all: build conversion

build: netlists cosim layout

netlists: $(NETLISTS)

cosim: $(COSIM)

# xschem can exit 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# vlnggen names its library after a .v source and finds none here, so it writes .so;
# the port order of the generated headers is the order of the d_cosim vectors in the benches
$(COSIM): $(RTL)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --timescale 1ns/1ps --top-module trim_search_cosim $(abspath $(RTL)) > vlnggen.log 2>&1
	mv $(@D)/.so $@ || { tail -20 $(@D)/vlnggen.log; exit 1; }
	printf '%s\n' control fuse_low fuse_middle fuse_high | cmp - <(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(@D)/_obj_dir/inputs.h)
	printf '%s\n' status code_low code_middle code_high | cmp - <(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(@D)/_obj_dir/outputs.h)

# the whole quantizer converting at the typical corner
conversion: build
	signoff sim $(CONFIG) conversion --corner tt

test: unit signoff

unit:
	tclsh tests/all.tcl

# both configurations run even when the first fails, so that one CI run reports both
signoff: build
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
	@status=0; \
	signoff run signoff/slice.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# the whole quantizer trimmed by its logic without mismatch, slices 1, 8 and 15 bisected
# in normal mode against the trim bench's three slices, at typical
kickback: build
	signoff sim $(CONFIG) kickback --corner tt

# the whole quantizer's threshold error after its own search over the specification's 20
# mismatch samples at 27 C and 1.2 V; CI runs the first three. About 5 hours of CPU (14 to 15
# minutes a sample in the CI run of 4fa1f0a), so outside CI
whole-trim: build
	signoff sim $(CONFIG) whole_trim --corner tt --samples 20 --out build/whole_trim

# the model against the whole quantizer at typical, with DNL over mismatch draws; phony,
# since a folder shares its name
model: build
	signoff sim $(CONFIG) model --corner tt

# the conversion bench at the slow corner, where the input settling row is judged
conversion-ss-cold: build
	signoff sim $(CONFIG) conversion --corner ss_cold

# each block's shortest bench at the crossings of process, supply, temperature and passives
# that the locked corners leave out; hours of CPU, so outside CI
CROSSINGS := ss_hot ss_cold_high ff_cold_low ff_hot_low ff_hot_wcs ss_cold_bcs
# a missed row is a result here, so every run goes ahead and the misses are listed at the end
crossed: build
	@failed=""; \
	for corner in $(CROSSINGS); do \
	    for bench in ladder noise delay conversion; do \
	        signoff sim corners/crossed.toml $$bench --corner $$corner -j 1 --out build/crossed/$$corner/$$bench \
	            || failed="$$failed $$corner/$$bench"; \
	    done; \
	    signoff sim corners/crossed.toml trim --corner $$corner --samples 2 -j 1 --out build/crossed/$$corner/trim \
	        || failed="$$failed $$corner/trim"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossed: missed or failed in$$failed"; exit 1; fi

.PHONY: logic flow

# the trim logic on the model and its reset test, in Icarus
logic:
	signoff sim $(CONFIG) logic

# trim_search through the stock OpenROAD flow on two cores, with its slack at both corners
flow:
	signoff sim $(CONFIG) flow

clean:
	rm -rf build

# the drawn slice: Magic's GDS, then the rppd marker that Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: build/gds/slice.gds build/netlist/slice.spice

build/netlist/slice.spice: xschem/comparator.sch xschem/trim_array.sch xschem/sr_latch.sch

build/gds/slice_magic.gds: layout/slice.tcl
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl < /dev/null > build/gds/slice_magic.log 2>&1 || { tail -20 build/gds/slice_magic.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/slice_magic.log; echo "magic wrote no layout"; exit 1; }

build/gds/slice.gds: build/gds/slice_magic.gds layout/extblock.py
	$(PYTHON_EXE) layout/extblock.py $< $@

# the plot in the design notes
layout-plot: build/gds/slice.gds
	$(PYTHON_EXE) layout/plot.py $< doc/slice_layout.png 400

# the datasheet's plots from a build folder's bench runs; the delay plot needs the model bench
# at tt, ss_cold and ff_hot, so PLOTS="offset staircase" leaves it out until those runs exist
DATASHEET_BUILD ?= build/signoff/vanflash/spec
PLOTS ?= offset staircase delay

.PHONY: datasheet-plots

datasheet-plots:
	tclsh scripts/datasheet_plots.tcl $(DATASHEET_BUILD) doc $(PLOTS)
