#!/usr/bin/env tclsh
# loop bench
#
# Phase margins of the bias loop and of the CB-rail regulators, each in the
# whole amplifier around it, by Tian's method (scripts/loop.tcl).
#  1. the calibration transient of bench cal gives the final code;
#  2. three operating points at a held code: search mode at the reset code
#     (16) and at the final code (DONE low), and run mode at the final code
#     (DONE high);
#  3. at each, the bias loop broken at Qref's base feed (qb, between
#     bias_mirror's RFC and pa_ref), and the regulator of the rail that the
#     mode raises broken at its sense device's gate (vcb in run mode, vcbr
#     in search mode).
# The bias loop's sweep starts at 1 MHz. Broken open at the fast corners,
# the loop has a real right-half-plane pole near 30 kHz from the kit's HBT
# self-heating (T reads -1970 from 1 Hz to 1 kHz at fast_cold, +8040 with
# self-heating off), so the phase from DC is no margin; the closed loop is
# stable (the cold starts settle), and its margin is that at the 20-40 MHz
# crossover, read from a sweep that starts above the thermal pole.
# Prints bias_pm_deg and cb_pm_deg, the least over the three, and each
# margin and crossover for the record.
set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts loop.tcl]
bench::init loop

lassign [bench::calibrate] code iqf

# the top level with Qref's base feed broken
set f [open [file join $root spice eband_pa.spice]]; set top [read $f]; close $f
set top [bench::expand $top [file join $root spice]]
set xcore "xcore brf brep vcb vcbr cout crep qb qc vss pa_core"
if {[string first $xcore $top] < 0} { error "loop: no '$xcore' in eband_pa" }
set top [string map [list $xcore "xcore brf brep vcb vcbr cout crep qbx qc vss pa_core"] $top]
set top [string map [list ".ends eband_pa" "[loop::probe qb qbx].ends eband_pa"] $top]

set f [open $bench::netlist]; set cells [read $f]; close $f

set pm_bias Inf
set pm_cb Inf
foreach {mode c done dev rail} [list search_reset 16 0 XMA2R vcbr search_final $code 0 XMA2R vcbr run $code 1 XMA2 vcb] {
    set ports "\nrin rfin 0 50\nrout rfout 0 50\n"
    set r [loop::measure "[bench::held_circuit $c "" $done $top]$ports" \
               -path xdut -dir $bench::dir -name bias_$mode -start 1e6 -lag 135]
    puts [format "* bias loop, %s (code %d): %.1f deg at %.3g MHz, gain at 1 MHz %.1f dB" \
              $mode $c [dict get $r pm_deg] [expr {[dict get $r fc_hz]/1e6}] [dict get $r t0_db]]
    set pm_bias [expr {min($pm_bias, [dict get $r pm_deg])}]
    set r [loop::measure "[bench::held_circuit $c "" $done "" [loop::break_gate $cells cb_bias $dev $rail]]$ports" \
               -path xdut.xcb -dir $bench::dir -name cb_$mode]
    puts [format "* %s regulator, %s (code %d): %.1f deg at %.3g MHz, DC gain %.1f dB" \
              $rail $mode $c [dict get $r pm_deg] [expr {[dict get $r fc_hz]/1e6}] [dict get $r t0_db]]
    set pm_cb [expr {min($pm_cb, [dict get $r pm_deg])}]
}
puts [format "bias_pm_deg = %.2f" $pm_bias]
puts [format "cb_pm_deg = %.2f" $pm_cb]
