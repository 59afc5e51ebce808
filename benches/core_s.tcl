#!/usr/bin/env tclsh
# core_s bench
#
# S-parameters of the core alone, for the networks' search
# (scripts/match_search.py, make networks): the amplifier at code 16 (the
# code of every corner without mismatch) with match_in replaced by a 1 F
# block into brf and match_out by a 1 H choke from vccpa and a 1 F block
# out of cout, so that ports 1 and 2 sit at the base and collector
# manifolds' centres, 50 ohm each; 1-200 GHz in 0.25 GHz steps. Also the
# kit's passives at the corner, which the search's models take: two
# cap_cmim (10 and 40 um square; capacitance per area and per edge) from
# their reactance at 1 GHz, and rsil (1/10 and 10/1 um; sheet and end
# resistance) from their drop at 1 mA, and rppd (the same sizes) at
# 0.1 mA.
# With arguments, each is one set of the top's parameters (e.g.
# "l_emit=0.5p l_cbb=16p"), run in turn as core1, core2, ...; without,
# the defaults. A first argument `-code N` holds code N in place of 16 and
# names the set "code=N" (slow_hot sits at the step from 15 to 16).
# Prints passives_done = 1 and core_sets = N.
set root [pwd]
source [file join $root scripts bench.tcl]
bench::init core_s
set code 16
set tag ""
if {[lindex $argv 0] eq "-code"} {
    set code [lindex $argv 1]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} { error "core_s: -code wants 0..31, not $code" }
    set tag "code=$code"
    set argv [lrange $argv 2 end]
}

# Replace the networks in a copy of the top level
set f [open [file join $root spice eband_pa.spice]]; set top [read $f]; close $f
set top [string map [list \
    ".include coil.spice" ".include $root/spice/coil.spice" \
    ".include pa_core.spice" ".include $root/spice/pa_core.spice" \
    ".include match_in.spice" "" ".include match_out.spice" "" \
    "xmin rfin brf vss match_in" "cdcin rfin brf 1" \
    "xmout cout rfout vccpa vss match_out" "lchk vccpa cout 1\ncdcout cout rfout 1"] $top]
foreach name {cdcin lchk cdcout} {
    if {[string first $name $top] < 0} { error "core_s: the top level no longer has the networks' instances" }
}
set topfile [file join $bench::dir core_top.spice]
set f [open $topfile w]; puts $f $top; close $f

set sets [expr {[llength $argv] ? $argv : [list ""]}]
set i 0
foreach p $sets {
    incr i
    set data [file join $bench::dir core$i.txt]
    set deck "eband_pa core_s: the core alone $p\n[bench::held_circuit $code $p 1 ".include $topfile"]
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
sp lin 797 1e9 200e9
set wr_singlescale
set wr_vecnames
wrdata $data S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end"
    bench::ngspice core$i $deck
    set f [open [file join $bench::dir core$i.set] w]; puts $f [string trim "$p $tag"]; close $f
}

# The passives alone, in a deck of their own
set out [bench::ngspice passives "eband_pa core_s: the kit's passives at the corner
.include \"$bench::header\"
xct1 tc1 0 cap_cmim w=10e-6 l=10e-6 m=1
xct2 tc2 0 cap_cmim w=40e-6 l=40e-6 m=1
ict1 0 tc1 dc 0 ac 1
ict2 0 tc2 dc 0 ac 1
rb1 tc1 0 1e9
rb2 tc2 0 1e9
xrt1 tr1 0 0 rsil w=1e-6 l=10e-6 b=0 m=1
xrt2 tr2 0 0 rsil w=10e-6 l=1e-6 b=0 m=1
irt1 0 tr1 1m
irt2 0 tr2 1m
xrp1 tp1 0 0 rppd w=1e-6 l=10e-6 b=0 m=1
xrp2 tp2 0 0 rppd w=10e-6 l=1e-6 b=0 m=1
irp1 0 tp1 0.1m
irp2 0 tp2 0.1m
.control
set num_threads=1
op
print v(tr1) v(tr2) v(tp1) v(tp2)
ac lin 1 1e9 1e9
print v(tc1) v(tc2)
.endc
.end"]
set f [open [file join $bench::dir passives.txt] w]
foreach line [split $out \n] { if {[regexp {^v\(t[crp][12]\) = } $line]} { puts $f $line } }
close $f
puts "passives_done = 1"
puts "core_sets = $i"
