# rufous-tick build: netlists of the leaf cells and the logic's simulation models

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# xschem exits 0 even when a symbol is missing, so the netlist is checked for that
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build/netlist) $<
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi

clean:
	rm -rf build

# set-up on a fresh machine: Python packages and xschem's user folder
.PHONY: setup test loop
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

test: setup
	python3 -m pytest -q tests

loop: setup all
	signoff sim signoff/rufous_tick.toml loop --corner typical
