CELLS := cinreg_bias cinreg_amp cinreg_divider cinreg_pass
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG := signoff/cinreg.toml
CORE_CONFIG := signoff/cinreg_core.toml
CORNER := tt_27c_1v20
MAIN_BENCHES := regulate accuracy loadstep stability iq

.PHONY: all schematics netlists layout extracted kit-rules png sim tcltest signoff pending test crossings usage clean

all: netlists

# SCHEMATICS FROM THEIR DESCRIPTIONS
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch: xschem/src/%.tcl xschem/gen/schgen.tcl
	tclsh xschem/gen/schgen.tcl $< $@

# NETLISTS
# xschem reads its user folder from HOME, so it gets one inside build/.
netlists: $(NETLISTS) build/cinreg_core.spice

build/%.spice: xschem/%.sch
	@mkdir -p build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build $<
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

# CORE NETLIST
# The drawn core is compared with the leaf cells and the hand-written level above them.
build/cinreg_core.spice: $(NETLISTS) spice/cinreg_core.spice
	cat $(NETLISTS) spice/cinreg_core.spice > $@

# LAYOUT
# Magic writes one GDS per block and the core in build/gds, and the core again as
# build/cinreg_core.gds. Magic leaves two rhigh layers out, which the KLayout step adds.
# Magic exits 0 after an error in the script, so its log is searched for one.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/cinreg_core.gds

build/cinreg_core.gds: layout/cinreg_core.tcl layout/rhigh_marks.py $(wildcard xschem/src/*.tcl)
	@mkdir -p build/gds
	rm -f build/gds/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cinreg_core.tcl < /dev/null > build/gds/magic.log 2>&1 \
	    || { tail -n 20 build/gds/magic.log; exit 1; }
	@! grep '^Error parsing' build/gds/magic.log
	$(PYTHON_EXE) layout/rhigh_marks.py build/gds/*.gds
	cp build/gds/cinreg_core.gds $@

# EXTRACTED CELLS
# Flat, capacitance only, with the parallel fingers of a device merged, and
# the nets named as in the schematic so that the benches' probes reach them.
# Each comes from its own GDS in build/gds.
extracted: $(CELLS:%=build/pex/%.spice) build/pex/cinreg_core.spice

build/pex/%.spice: build/cinreg_core.gds layout/extract_names.py layout/extract.tcl build/cinreg_core.spice
	@mkdir -p build/pex
	rm -f $@ build/pex/$*.ext
	$(PYTHON_EXE) layout/extract_names.py build/gds/$*.gds $* build/pex/$*.gds build/cinreg_core.spice
	cd build/pex && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > $*.log 2>&1 \
	    || { tail -n 20 $*.log; exit 1; }
	@grep -q '^.subckt $* ' $@ || { tail -n 20 build/pex/$*.log; exit 1; }

# The project's own measure of LU.b and the wide-metal spacing rules on the core.
kit-rules: build/cinreg_core.gds
	$(PYTHON_EXE) layout/kit_rules.py build/cinreg_core.gds

# Picture of the core for the documentation.
png: doc/layout.png

doc/layout.png: build/cinreg_core.gds layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py build/cinreg_core.gds $@

# MAIN BENCHES AT TYPICAL, ON THE EXTRACTED CORE
# Every bench runs, so that each prints its figures. signoff sim exits 1 on a
# missed row and on a fault alike, so the target fails at the end and names
# the benches, and their output says which it was.
sim: netlists extracted
	@failed=""; \
	for bench in $(MAIN_BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "sim: missed rows or faults in:$$failed"; exit 1; fi

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench and the range-load step at the corners that
# crossings/cinreg_crossings.toml adds, one corner at a time with its own
# supply, so that the accuracy bench is not swept over both supplies. A
# missed row is reported, not stopped on.
CROSSINGS := crossings/cinreg_crossings.toml
CROSSING_BENCHES := bias_start accuracy stability range_load
CROSSING_CORNERS := ff_85c_1v05_bcs:1.05 ff_85c_1v05_wcs:1.05 ss_m40c_1v05_bcs:1.05 \
    ss_85c_1v05_bcs:1.05 ff_m40c_1v32_bcs:1.32 ff_m40c_1v05_bcs:1.05 ss_m40c_1v32_wcs:1.32

crossings: netlists extracted
	@mkdir -p build/crossings
	@for pair in $(CROSSING_CORNERS); do \
	    corner=$${pair%%:*}; \
	    echo "== $$corner"; \
	    signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --at vdd=$${pair##*:} \
	        --samples 0 -j 2 --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1; \
	    tail -n 1 build/crossings/$$corner.txt; \
	done
	tclsh crossings/report.tcl build/crossings $(foreach pair,$(CROSSING_CORNERS),$(firstword $(subst :, ,$(pair)))) > doc/crossings.rst

# CASES OUTSIDE THE ROWS, OUTSIDE CI
# Load steps from 5 uA in each range, a range change under 300 uA, the supply
# current with EN low and the quiescent current, at every corner. The figures
# are printed, and a missed row is reported, not stopped on.
USAGE := usage/cinreg_usage.toml
USAGE_CORNERS := tt_27c_1v20,ss_m40c_1v05,ss_85c_1v05,ff_85c_1v32

usage: netlists extracted
	@mkdir -p build/usage
	-signoff sim $(USAGE) usage_step --corner $(USAGE_CORNERS) --at range=0,1 \
	    --samples 0 -j 4 --out build/usage/step > build/usage/step.txt 2>&1
	-signoff sim $(USAGE) usage_range usage_disabled iq --corner $(USAGE_CORNERS) \
	    --samples 0 -j 4 --out build/usage/other > build/usage/other.txt 2>&1
	@grep -h '^usage_\|^iq ' build/usage/step.txt build/usage/other.txt

# CI
tcltest:
	tclsh tests/all.tcl

signoff: netlists layout extracted
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: netlists tcltest kit-rules signoff pending

clean:
	rm -rf build
