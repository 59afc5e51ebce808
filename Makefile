# eband_pa
#
#   make typ      cold start at typical, calibration, S-parameters at the code
#   make test     tcltest suites, the logic test, the sign-off runs, the datasheet, then the pending list
#   make corners  every row of the amplifier at the five corners
#   make core     draw the core, DRC, LVS, extraction, then sp, cal and mag on it
#   make crossings  the blocks' shortest benches between the corners (outside CI)
#   make cal      the logic's bench on the bias-loop model, 1000 seeds, the flow
#   make model    fit the model at the five corners, then agree and its check at tt
#   make compress the compression sweeps at the five corners (outside CI)
#   make flow     the OpenROAD flow of pa_cal and its figures
#   make datasheet  doc/datasheet.md and its plots from the last sign-off run
#   make networks the core's S-parameters and the matching networks' search (outside CI)
#   make overdrive  +11 dBm for 15 ns and the recovery, at fast_hot and fast_cold (outside CI)
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := pa_cell pa_ref cb_bias bias_mirror bias_dac lvl_shift cmp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/eband_pa.toml
JOBS ?= $(shell nproc)

.DELETE_ON_ERROR:
.PHONY: all netlist vvp typ test flow tcltest logic logic-figures signoff signoff-crossings corners core crossings cal model compress datasheet networks overdrive clean
all: typ

# Netlist the leaves from cells/*.sch
netlist: $(NETLISTS)
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Compile pa_cal for ngspice's d_cosim (Icarus, ivlng)
vvp: build/pa_cal.vvp
build/pa_cal.vvp: rtl/pa_cal_cosim.sv rtl/pa_cal.sv
	@mkdir -p build
	iverilog -g2012 -s pa_cal_cosim -o $@ rtl/pa_cal_cosim.sv rtl/pa_cal.sv

# The drawn core (core-draw, core-layout, core-plot)
include layout/core.mk

# The OpenROAD flow of pa_cal (flow)
include flow/flow.mk

# The logic's bench on the bias-loop model (cal-bench, cal-seeds)
include model/cal.mk

# Run the main job: cal and sp at tt on the extracted core
typ: netlist vvp core-draw
	signoff sim $(CONFIG) cal --corner tt -j $(JOBS)
	signoff sim $(CONFIG) sp --corner tt -j $(JOBS)

tcltest:
	tclsh tests/all.tcl

# The logic's self-checking bench, compiled once by model/cal.mk's rule
logic: vvp $(LOGIC_TB)
	vvp -n $(LOGIC_TB) | tee build/logic/pa_cal_tb.log
	@grep -q '^failures = 0$$' build/logic/pa_cal_tb.log

# Print the figure of bench logic_bench, `failures = N`, alone: the
# bench's own $fatal on failed checks is not a crash here, a missing figure is
logic-figures: $(LOGIC_TB)
	@-vvp -n $(LOGIC_TB) > build/logic/figures.log 2>&1
	@grep '^failures = [0-9][0-9]*$$' build/logic/figures.log

# Sign off the drawn core, then the amplifier on it
signoff: netlist vvp core-layout
	signoff run $(CONFIG) -j $(JOBS)

# Judge the small-signal rows at the crossings of signoff/crossings.toml
# (bench sp, about half a minute of CPU a crossing)
signoff-crossings: netlist vvp core-draw
	signoff run signoff/crossings.toml -j $(JOBS)

test: tcltest logic signoff signoff-crossings datasheet
	@echo "== signoff/pending (open items, printed by make test)"
	@cat signoff/pending

corners: netlist vvp core-draw
	signoff run $(CONFIG) --only spec -j $(JOBS)

core: netlist vvp core-layout
	signoff sim $(CONFIG) sp --corner tt -j $(JOBS)
	signoff sim $(CONFIG) cal --corner tt -j $(JOBS)
	signoff sim $(CONFIG) mag --corner tt -j $(JOBS)

# Run each block's shortest bench, and the whole calibration and sp, at the
# crossings of signoff/crossings.toml (outside CI; figures in the README)
CROSSINGS := ff_low_hot ss_bcs_hot ff_wcs_cold
CROSS_BENCHES := cal sp cmp_start cb_bias dac_start lvl_shift_tr
# A missed row of sp is recorded and listed, not a stop; a run that
# measured nothing is
crossings: netlist vvp core-draw
	@for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do \
	  out=$$(signoff sim signoff/crossings.toml $$b --corner $$c --samples 0 -j $(JOBS) \
	    --out build/signoff/crossings/$$c.$$b 2>&1); rc=$$?; echo "$$out" | grep -v '^row '; \
	  if [ $$rc -ne 0 ]; then echo "$$out" | grep '^row '; \
	    echo "$$out" | grep -q '^row .*, missed' && ! echo "$$out" | grep -q '^row .*not measured' || exit 1; fi; \
	done; done

# Fit the model on the extracted core at every corner, then compare it
# with the transistors at tt (bench agree, about 20 min of CPU), then check
# the transient's setting there (bench agree_check, about 35 min)
model: netlist vvp core-draw
	signoff sim $(CONFIG) model -j $(JOBS)
	signoff sim $(CONFIG) agree --corner tt -j $(JOBS)
	signoff sim $(CONFIG) agree_check --corner tt -j $(JOBS)

# Run the compression sweeps at the five corners on the extracted core
# (outside CI: 50-70 min of CPU a corner), then write doc/compress.md and
# doc/compress_CORNER.csv from them
COMPRESS_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
compress: $(COMPRESS_CORNERS:%=compress-%)
	tclsh benches/compress.tcl doc doc $(COMPRESS_CORNERS:%=build/signoff/compress-%)
compress-%: netlist vvp core-draw
	-signoff sim $(CONFIG) compress --corner $* --samples 0 -j 1 --out build/signoff/compress-$*

# Take the core's S-parameters at the five corners (slow_hot also at code
# 15, fast_cold also with L_emit and L_cbb swept) and at both crossings of
# transistors with passives, then print the present networks' figures and the search's
# sizes (scripts/match_search.py; outside CI, about 20 min of CPU). The
# spice files are edited by hand from its result.
NET_CORNERS := tt slow_cold slow_hot fast_hot
NET_RUNS := $(foreach c,$(NET_CORNERS),build/signoff/networks-$c/spec/core_s/$c) \
  build/signoff/networks-slow_hot-code15/spec/core_s_code15/slow_hot \
  build/signoff/networks-fast_cold/spec/core_s_sweep/fast_cold \
  build/signoff/networks-ff_wcs_cold/spec/core_s/ff_wcs_cold \
  build/signoff/networks-ss_bcs_hot/spec/core_s/ss_bcs_hot
NET_SEED ?= 4
NET_HOPS ?= 10
networks: netlist vvp core-draw
	@set -e; for c in $(NET_CORNERS); do \
	  signoff sim $(CONFIG) core_s --corner $$c --samples 0 -j 1 --out build/signoff/networks-$$c; done
	signoff sim $(CONFIG) core_s_code15 --corner slow_hot --samples 0 -j 1 --out build/signoff/networks-slow_hot-code15
	signoff sim $(CONFIG) core_s_sweep --corner fast_cold --samples 0 -j 1 --out build/signoff/networks-fast_cold
	@set -e; for c in ff_wcs_cold ss_bcs_hot; do \
	  signoff sim signoff/crossings.toml core_s --corner $$c --samples 0 -j 1 --out build/signoff/networks-$$c; done
	python3 scripts/match_search.py search $(NET_SEED) $(NET_HOPS) $(NET_RUNS) | tee build/signoff/networks.log

# Run the overdrive bench at fast_hot and fast_cold (outside CI), then
# write its record doc/overdrive.md
OD_CORNERS := fast_hot fast_cold
overdrive: $(OD_CORNERS:%=overdrive-%)
	tclsh scripts/overdrive_doc.tcl doc/overdrive.md $(OD_CORNERS:%=build/signoff/overdrive-%/spec/overdrive/%)
overdrive-%: netlist vvp core-draw
	-signoff sim $(CONFIG) overdrive --corner $* --samples 0 -j 1 --out build/signoff/overdrive-$*

# Assemble doc/datasheet.md from the last sign-off run (make signoff or
# make test) and the recorded sweeps; RUN_NAME names that run
RUN_NAME ?= the sign-off run in build/signoff/eband_pa (commit $(shell git rev-parse --short HEAD), $(shell date -u -r build/signoff/eband_pa +%F 2>/dev/null))
datasheet:
	tclsh scripts/datasheet.tcl build/signoff/eband_pa "$(RUN_NAME)"

# Run the logic's whole bench on the bias-loop model, the model's seeds at
# the five corners, then the OpenROAD flow
cal: cal-bench cal-seeds flow

clean:
	rm -rf build
