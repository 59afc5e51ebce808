# eband_pa: the self-calibrating E-band power amplifier (IHP SG13G2).
#   make typ    cold start at typical, calibration, S-parameters at the code
#   make test   tcltest suites, the logic test, signoff run, then the pending list
#   make corners  every row at the five corners (signoff run --only spec)
# Other targets of the specification (core, cal, model, compress, datasheet)
# are not built yet: each stops with that word and stands in signoff/pending.
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := pa_cell pa_ref cb_bias bias_mirror bias_dac lvl_shift cmp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/eband_pa.toml

.DELETE_ON_ERROR:
.PHONY: all netlist vvp typ test tcltest logic logic-figures signoff corners core cal model compress datasheet clean
all: typ

# The leaves' netlists, made by xschem from cells/*.sch
netlist: $(NETLISTS)
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# pa_cal.sv compiled for ngspice's d_cosim (Icarus, ivlng)
vvp: build/pa_cal.vvp
build/pa_cal.vvp: rtl/pa_cal_cosim.sv rtl/pa_cal.sv
	@mkdir -p build
	iverilog -g2012 -s pa_cal_cosim -o $@ rtl/pa_cal_cosim.sv rtl/pa_cal.sv

# The main job: cal and sp at tt, one bench at one corner each
typ: netlist vvp
	signoff sim $(CONFIG) cal --corner tt
	signoff sim $(CONFIG) sp --corner tt

tcltest:
	tclsh tests/all.tcl

logic: vvp
	@mkdir -p build/logic
	iverilog -g2012 -s pa_cal_tb -o build/logic/pa_cal_tb.vvp tests/pa_cal_tb.sv rtl/pa_cal.sv
	vvp -n build/logic/pa_cal_tb.vvp | tee build/logic/pa_cal_tb.log
	@grep -q '^failures = 0$$' build/logic/pa_cal_tb.log

# bench logic_bench of the sign-off: the same test, its figure `failures = N`
logic-figures:
	@mkdir -p build/logic
	@iverilog -g2012 -s pa_cal_tb -o build/logic/pa_cal_tb.vvp tests/pa_cal_tb.sv rtl/pa_cal.sv
	@vvp -n build/logic/pa_cal_tb.vvp

signoff: netlist vvp
	signoff run $(CONFIG)

test: tcltest logic signoff
	@echo "== signoff/pending (open items, printed by make test)"
	@cat signoff/pending

# cal and sp (and every other row) across the five corners, with the
# fixed-seed mismatch samples on cal
corners: netlist vvp
	signoff run $(CONFIG) --only spec

core cal model compress datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
