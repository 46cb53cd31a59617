# RIBAR build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := rect_stage clamp detector load_switch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/ribar.toml
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout test coldstart signoff sim crossings records plain cputime clean

all: netlists layout

netlists: $(NETLISTS) build/xschem/rectifier.spice

# drawn cells, headless; the script runs Magic's DRC and fails on any error
layout: build/layout/rectifier.gds build/layout/detector.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@:.gds=.log) 2>&1 || { tail -20 $(@:.gds=.log); rm -f $@; exit 1; }
	@grep 'DRC errors' $(@:.gds=.log)

# LVS schematic of the drawn rectifier: the stage netlist and the two-stage level above it
build/xschem/rectifier.spice: build/xschem/rect_stage.spice spice/rectifier.sp
	cat $^ > $@

# xschem needs its user folder even when headless, and a memory undo when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

coldstart: netlists layout
	$(PYTHON) -m ribar.coldstart_run

signoff: netlists layout
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=detector CORNER=tt
BENCH ?= detector
CORNER ?= tt
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossed corners, outside CI; writes doc/crossings.rst
crossings: netlists layout
	$(PYTHON) -m ribar.crossings

# the model fitted at every corner, then its long records; writes doc/records.rst
records: netlists layout
	signoff sim $(CONFIG) model --out build/records/fit -j 2
	$(PYTHON) -m ribar.records build/records/fit

# every comparison of the plain bench at tt (one stage and the pair, -5, -10 and -12 dBm), outside CI
plain: netlists layout
	signoff sim $(CONFIG) plain --corner tt --at extended=1 --out build/plain

# CPU time of every bench at every corner that a row needs, each on one core, four side by side
cputime: netlists layout
	$(PYTHON) -m ribar.cputime -j 4

clean:
	rm -rf build

# operating points against delivered power at each corner, outside CI (5266 s of wall time at
# 3793c45, beside make records and part of a sign-off run)
# The corners run side by side, one ngspice each, so three cores are busy.
.PHONY: sweeps
SWEEP_CORNERS := tt ss_cold ff_hot
sweeps: netlists layout
	@mkdir -p build/sweeps
	@commit=$$(git rev-parse HEAD)$$(test -z "$$(git status --porcelain)" || echo -dirty); \
	start=$$(date +%s); pids=""; \
	for corner in $(SWEEP_CORNERS); do \
		signoff sim $(CONFIG) sweep --corner $$corner --out build/sweeps/$$corner > build/sweeps/$$corner.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	echo "sweeps: $$(( $$(date +%s) - start )) s wall"; \
	test $$failed = 0 || { echo "sweeps: a corner failed, see build/sweeps/*.log"; exit 1; }; \
	$(PYTHON) -m ribar.sweeps $$commit

# datasheet from a whole sign-off run, the sweeps and the model's records; it builds none of them
# make datasheet VALUES_COMMIT=554b0b0 [VALUES=... VALUES_RUN="..."]
.PHONY: datasheet
VALUES ?= build/signoff/ribar/spec/values.csv
VALUES_RUN ?= signoff run $(CONFIG)
VALUES_COMMIT ?=
datasheet:
	@test -n "$(VALUES_COMMIT)" || { echo "datasheet: give VALUES_COMMIT, the commit that the values run was made from"; exit 1; }
	$(PYTHON) -m ribar.datasheet --values $(VALUES) --values-run "$(VALUES_RUN)" --values-commit $(VALUES_COMMIT)
