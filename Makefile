CELLS := cinreg_bias cinreg_amp cinreg_divider cinreg_pass
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG := signoff/cinreg.toml
CORE_CONFIG := signoff/cinreg_core.toml
CORNER := tt_27c_1v20
MAIN_BENCHES := regulate accuracy loadstep stability iq

.PHONY: all schematics netlists sim tcltest signoff pending test clean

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

# MAIN BENCHES AT TYPICAL
sim: netlists
	@for bench in $(MAIN_BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# CI
tcltest:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: netlists tcltest signoff pending

clean:
	rm -rf build
