#!/usr/bin/env tclsh
# cb_loop bench
#
# Cb_loop bench: phase margin of each cb_bias regulator on its real load
# A command bench (cell cb_bias, pa_cell, pa_ref): it runs in the project's
# root with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, at one corner.
# Each regulator's loop is broken at its sense line, between the rail (the
# regulator's output, of low impedance) and the gate of its error pair's
# sense device (XMA2 for vcb, XMA2R for vcbr), and measured by Tian's method
# (scripts/loop.tcl) at the operating point of its mode:
#   run mode (EN = VCC, SEARCH = 0): the vcb regulator;
#   search mode (EN = 0, SEARCH = VCC): the vcbr regulator.
# The load is that of bench cb_bias: four pa_cell segments, vcb through
# L_cbb and the H-tree, the bases from the ideal bench loop (Qref at 0.6 mA).
# Prints cb_pm_deg_vcb, cb_pm_deg_vcbr, cb_pm_deg (the lesser), and each
# loop's crossover (MHz), DC loop gain (dB) and gain margin (dB).
# Any simulation error, missing device or missing figure exits non-zero.
set root [pwd]
source [file join $root scripts loop.tcl]
source [file join $root scripts bench.tcl]
bench::init cb_loop
set dir $bench::dir
set header $bench::header
set netlist $bench::netlist

set f [open $netlist]; set cells [read $f]; close $f

# The circuit at one mode; en is 1 in run mode, 0 in search mode. The cells
# stand in the circuit itself, so that loop::measure finds the probe.
proc circuit {cells en} {
    return ".include \"$::header\"
$cells
vvcc vcc 0 {vdd}
ven en 0 {[expr {$en ? "vdd" : "0"}]}
vsr search 0 {[expr {$en ? "0" : "vdd"}]}
xcb vcc en search vcbo vcbr 0 cb_bias
* vcb to the core: L_cbb, then the H-tree to the four segments
lcbb vcbo vcbc 8p
lv12 vcbc v12 14p
lv34 vcbc v34 14p
lv1 v12 v1 10p
lv2 v12 v2 10p
lv3 v34 v3 10p
lv4 v34 v4 10p
xs1 brf brep v1 vcbr vcc vcc 0 pa_cell
xs2 brf brep v2 vcbr vcc vcc 0 pa_cell
xs3 brf brep v3 vcbr vcc vcc 0 pa_cell
xs4 brf brep v4 vcbr vcc vcc 0 pa_cell
* ideal bench bias loop: Qref at 0.6 mA, collector held at 1.0 V
xref qb qc 0 pa_ref
vqc qcs 0 1.0
vqm qcs qc 0
iset 0 nvi 0.6m
fq nvi 0 vqm 1
cint nvi 0 100n
rint nvi 0 100meg
evb vb 0 nvi 0 1
rfb vb brf 216
rfr vb brep 1.08k
rfq vb qb 8.64k
"
}

set result {}
foreach {rail dev en} {vcb XMA2 1 vcbr XMA2R 0} {
    set r [loop::measure [circuit [loop::break_gate $cells cb_bias $dev $rail] $en] -path xcb -dir $dir -name loop_$rail \
               -start 1e3 -stop 1e10 -ppd 50]
    dict set result $rail $r
    puts [format "cb_pm_deg_%s = %.3f" $rail [dict get $r pm_deg]]
    puts [format "cb_fc_mhz_%s = %.3f" $rail [expr {[dict get $r fc_hz] / 1e6}]]
    puts [format "cb_t0_db_%s = %.2f" $rail [dict get $r t0_db]]
    set gm [dict get $r gm_db]
    if {$gm ne "Inf"} { puts [format "cb_gm_db_%s = %.2f" $rail $gm] }
}
puts [format "cb_pm_deg = %.3f" [expr {min([dict get $result vcb pm_deg], [dict get $result vcbr pm_deg])}]]
