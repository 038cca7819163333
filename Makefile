PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
PYTHON_EXE ?= python3

LEAVES := csa fbres pz shaper disc tbuf bias inj fbias
CELLS := core shaper disc tbuf bias inj fbias
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold fs_hot

NETLISTS := $(CELLS:%=build/spice/%.spice)

.SECONDARY:

.PHONY: all netlists layout rtl logic channel check test signoff pending dctable crossings collection_table layout_png flow flow_png trimsweep trimtable baseline_shift datasheet clean

all: channel

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat build/xschem/$*.log; exit 1; }

build/spice/core.spice: spice/core.spice build/xschem/csa.spice build/xschem/fbres.spice build/xschem/pz.spice
	@mkdir -p build/spice
	cat $^ > $@

build/spice/%.spice: build/xschem/%.spice
	@mkdir -p build/spice
	cp $< $@

# SEQUENCER FOR THE TRANSISTOR BENCH
# The selftest bench runs the sequencer in ngspice's d_cosim and passes its outputs through a
# kit buffer, whose subcircuit is copied out of the kit's library at build time.
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

rtl: build/rtl/selftest_cosim.vvp build/stdcell/buf_2.spice

build/rtl/selftest_cosim.vvp: src/rtl/selftest.sv benches/lib/selftest_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/stdcell/buf_2.spice: $(STDCELLS)
	@mkdir -p build/stdcell
	awk '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/' $< > $@
	@grep -q '^\.ends' $@ || { echo "no sky130_fd_sc_hd__buf_2 in $<"; exit 1; }

# Both sequencer testbenches, outside sign-off.
logic:
	@mkdir -p build/logic
	$(PYTHON) benches/logic.py build/logic

# LAYOUT
# Magic's extraction has one device for every finger; the merged copy, with the same
# capacitors, is what the channel benches simulate.
layout: build/layout/core.gds build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds $(NETLISTS) tools/merge_fingers.py
	signoff extract signoff/core.toml core
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice > $@.new
	mv $@.new $@

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > core.log 2>&1
	@test -s $@ || { echo "layout/core.tcl wrote no GDS"; tail -20 build/layout/core.log; exit 1; }

# MAIN JOB
channel: netlists layout
	signoff sim signoff/tilpz.toml channel --corner tt

# CHECKS
check: netlists layout rtl test signoff pending

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlists layout rtl
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# RECORDED RUNS
dctable: netlists
	$(PYTHON) tools/dctable.py $(CORNERS) sf_cold ff_hot tt_passives_high tt_passives_low > doc/dc_table.rst.new
	mv doc/dc_table.rst.new doc/dc_table.rst

crossings: netlists layout
	$(PYTHON) tools/crossings.py > doc/crossings.rst.new
	mv doc/crossings.rst.new doc/crossings.rst

collection_table: netlists layout
	$(PYTHON) tools/collection_table.py > doc/collection.rst.new
	mv doc/collection.rst.new doc/collection.rst

layout_png: build/layout/core.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/core.gds doc/core_layout.png

flow:
	bash flow/run.sh

# The flow's own picture of the routed block, cut to a size the repository can keep.
flow_png: flow
	convert build/flow/reports/sky130hd/selftest/base/final_routing.webp.png -resize 550x550 -colors 128 \
		PNG8:doc/selftest_layout.png

trimsweep: netlists
	$(PYTHON) tools/trimsweep.py > doc/trim_sweep.rst.new
	mv doc/trim_sweep.rst.new doc/trim_sweep.rst

trimtable:
	$(PYTHON) tools/trimtable.py > doc/trim.rst

# The 1 MHz train on transistors at tt, beside the model's figure for the same hits.
baseline_shift: netlists layout
	signoff sim tools/baseline.toml baseline --corner tt --out build/baseline
	$(PYTHON) tools/baseline_page.py build/baseline/spec/baseline/tt/baseline.txt > doc/baseline_shift.rst.new
	mv doc/baseline_shift.rst.new doc/baseline_shift.rst

# The datasheet's table and plots, from the last `make signoff` (matplotlib for the plots).
datasheet:
	$(PYTHON) tools/datasheet_table.py signoff/tilpz.toml:build/signoff/tilpz signoff/core.toml:build/signoff/core \
		signoff/schematic.toml:build/signoff/schematic > doc/datasheet_table.rst.new
	mv doc/datasheet_table.rst.new doc/datasheet_table.rst
	$(PYTHON) tools/datasheet_plots.py build/signoff/tilpz

clean:
	rm -rf build
