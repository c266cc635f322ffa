XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists test check clean crossings

all: netlists layout merged
	signoff sim signoff/copsig.toml modulator --corner tt --at xin=0.6

netlists: $(NETLISTS)

build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd cells && $(XSCHEM) -o $(CURDIR)/build -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

check: test layout merged
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

crossings: netlists layout merged
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

PYTHON_EXE ?= python3

.PHONY: layout merged layout-plot

layout: build/integrator1.gds

# the script writes the layout twice, with its fill block and without it (the _bare
# copy); the extraction that the decks simulate is made from the bare one, because
# Magic extracts the fill block as metal that shields the planes from each other
build/integrator1.gds: layout/integrator1.tcl
	@mkdir -p build
	@rm -f $@ build/integrator1_bare.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@ -a -s build/integrator1_bare.gds || { echo "magic wrote no $@ or no build/integrator1_bare.gds"; exit 1; }

build/extracted/integrator1.spice: build/integrator1.gds signoff/integrator1.toml cells/integrator1.spice $(NETLISTS)
	signoff extract signoff/integrator1.toml integrator1 -D stand_in= -D layout=build/integrator1_bare.gds

merged: build/extracted/integrator1_merged.spice

build/extracted/integrator1_merged.spice: build/extracted/integrator1.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< $@ --schematic cells/integrator1.spice --leaves build

layout-plot: doc/integrator1_layout.png

doc/integrator1_layout.png: build/integrator1.gds tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $< $@

.PHONY: flow

flow:
	bash flow/decimator.sh

.PHONY: datasheet-tables

RUNS ?= build/signoff/copsig build/signoff/integrator1

datasheet-tables:
	@test -n "$(RUN)" || { echo 'name the run: make datasheet-tables RUN="the sign-off run of commit ..."'; exit 1; }
	$(PYTHON) tools/datasheet_tables.py $(RUNS) --run "$(RUN)"
