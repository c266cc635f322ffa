XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists test check clean

all: netlists
	signoff sim signoff/copsig.toml modulator --corner tt --at xin=0.6

netlists: $(NETLISTS)

build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd cells && $(XSCHEM) -o $(CURDIR)/build -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
