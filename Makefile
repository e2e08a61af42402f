# rufous-tick build: netlists of the leaf cells and the logic's simulation models

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean
all: netlists layout logic model

netlists: $(NETLISTS)

# xschem exits 0 even when a symbol is missing or it fails to start, so the netlist is checked.
# Many xschem runs started at once can fail to start, so netlists are made one at a time.
.NOTPARALLEL: netlists
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build/netlist) $<
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	@grep -qi '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# detector core in Magic: layout/tda.tcl writes build/layout/*.gds (and Magic's .mag files) only
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/tda_pair.gds

build/layout/tda_pair.gds: layout/tda.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/tda.tcl) > magic.log 2>&1 < /dev/null \
		|| { tail -30 magic.log; exit 1; }
	@for c in tda_generator keeper_bank tda_pair; do test -s build/layout/$$c.gds || { echo "magic wrote no $$c.gds"; tail -30 build/layout/magic.log; exit 1; }; done

# set-up on a fresh machine: Python packages and xschem's user folder
.PHONY: setup test loop
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

test: setup test-logic
	python3 -m pytest -q tests

loop: setup all
	signoff sim signoff/rufous_tick.toml loop --corner typical

# logic: the d_cosim library for ngspice, and the Verilator test
RTL   := $(sort $(wildcard rtl/*.sv))
COSIM := build/cosim/rufous_logic.so

.PHONY: logic test-logic
logic: $(COSIM)

# vlnggen names its output after a .v source, so with .sv sources it writes ".so" and we rename it.
# Verilator orders ports by width, so the order that d_cosim sees is checked against the wrapper.
$(COSIM): rtl/cosim/rufous_logic_cosim.sv $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --build-jobs 1 --top-module rufous_logic_cosim -Wno-fatal \
		$(abspath $^) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	@printf '%s\n' 'VL_DATA(16,control,11,0)' 'VL_DATA(16,slope,15,0)' 'VL_DATA(,preset,26,0)' 'VL_DATA(,status,30,0)' 'VL_DATA(,filter,29,0)' > build/cosim/ports.expected
	@grep -h VL_DATA build/cosim/_obj_dir/inputs.h build/cosim/_obj_dir/outputs.h | diff build/cosim/ports.expected - \
		|| { echo "d_cosim port order changed: see rtl/cosim/rufous_logic_cosim.sv"; exit 1; }
	mv build/cosim/.so $@

test-logic:
	@mkdir -p build
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module rufous_logic_cosim rtl/cosim/rufous_logic_cosim.sv $(RTL)
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module rufous_tick_logic $(RTL)
	verilator --binary --timing --build-jobs 1 -Wno-fatal -Wno-UNUSEDSIGNAL -Wno-WIDTHEXPAND --top-module tb_logic \
		--Mdir build/test_logic -o tb_logic tests/logic/tb_logic.sv $(RTL) > build/test_logic.log 2>&1 \
		|| { tail -30 build/test_logic.log; exit 1; }
	@build/test_logic/tb_logic +verilator+quiet > build/test_logic/result.txt; status=$$?; \
		grep -v '^- ' build/test_logic/result.txt; \
		if [ $$status -ne 0 ]; then grep -h 'passed, .* failed$$' build/test_logic/result.txt || echo "0 passed, 1 failed"; fi; \
		exit $$status

# closed-loop model: the real logic around the block models
MODEL := $(sort $(wildcard model/rufous_*.sv))

.PHONY: model
model: build/model/rufous_model

# the package is listed first because every block model imports it
build/model/rufous_model: $(MODEL) $(RTL)
	@mkdir -p build/model
	verilator --binary --timing --build-jobs 1 -Wno-fatal -Wno-UNUSEDSIGNAL -Wno-WIDTHEXPAND -Wno-ZERODLY \
		--top-module rufous_model_top --Mdir build/model/obj -o ../rufous_model \
		model/rufous_model_pkg.sv $(filter-out model/rufous_model_pkg.sv,$(MODEL)) $(RTL) > build/model/build.log 2>&1 \
		|| { tail -30 build/model/build.log; exit 1; }

# logic through the stock OpenROAD flow at ihp-sg13g2, timed at the slow and fast corners (build/flow)
.PHONY: flow
flow:
	flow/run.sh

# typical corner for the runs outside CI: models, cells and ngspice's start-up file
TYPICAL := build/typical
.PHONY: typical
typical: netlists
	@mkdir -p $(TYPICAL)/spice
	printf '%s\n' '* typical' \
		'.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt' \
		'.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt' \
		'.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ' \
		'.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ' \
		'.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ' \
		'.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt' \
		'.option seed=1' '.temp 27' '.param vdd=1.2' '.param vdd_cml=1.8' > $(TYPICAL)/header.spice
	cat $(NETLISTS) > $(TYPICAL)/cells.spice
	printf 'osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/%s\n' mosvar.osdi psp103.osdi psp103_nqs.osdi r3_cmc.osdi \
		> $(TYPICAL)/spice/.spiceinit
	printf '%s\n' 'set num_threads=1' "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" >> $(TYPICAL)/spice/.spiceinit

TYPICAL_ENV := SPICE_USERINIT_DIR=$(abspath $(TYPICAL)/spice) SIGNOFF_HEADER=$(abspath $(TYPICAL)/header.spice) \
	SIGNOFF_NETLIST=$(abspath $(TYPICAL)/cells.spice) SIGNOFF_CORNER=typical SIGNOFF_PROCESS=typical \
	SIGNOFF_TEMP=27 SIGNOFF_VDD=1.2 SIGNOFF_VDD_CML=1.8

# divider restart on the whole analog top at typical, outside CI (benches/loop_retarget.sp)
.PHONY: retarget-run
retarget-run: typical
	@mkdir -p build/retarget
	$(TYPICAL_ENV) PYTHONPATH=. python3 benches/loop_retarget.py $(TYPICAL)/header.spice $(TYPICAL)/cells.spice build/retarget

# the single long run at typical, outside CI: settling from above 40 ps and 20 cycles held in lock with
# every block on transistors, about 40 minutes of one core after a fit on three (benches/loop_single.py)
.PHONY: loop-single
loop-single: setup all typical
	rm -rf build/loop_single && mkdir -p build/loop_single
	$(TYPICAL_ENV) SIGNOFF_DIR=$(abspath build/loop_single) PYTHONPATH=. python3 benches/loop_single.py

# the DCO's bias start-up at typical, outside CI: supplies rising through the bias wait to the end of
# the first band count, beside a settled run at full supplies, about 100 and 50 minutes of one core (benches/bias_startup.py)
.PHONY: bias-startup
bias-startup: setup typical
	rm -rf build/bias_startup && mkdir -p build/bias_startup
	$(TYPICAL_ENV) SIGNOFF_DIR=$(abspath build/bias_startup) PYTHONPATH=. python3 benches/bias_startup.py
