# RIBAR build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := rect_stage clamp detector load_switch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/ribar.toml
PYTHON ?= python3

.PHONY: all netlists test coldstart signoff sim clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder even when headless, and a memory undo when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

coldstart: netlists
	$(PYTHON) -m ribar.coldstart_run

signoff: netlists
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=detector CORNER=tt
BENCH ?= detector
CORNER ?= tt
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
