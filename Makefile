XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists check clean

all: netlists

netlists: $(NETLISTS)

build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd cells && $(XSCHEM) -o $(CURDIR)/build -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
