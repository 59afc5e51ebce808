#!/usr/bin/env tclsh
# kick_finger bench
#
# One finger against its neighbours. The C-only extraction puts a segment's
# collectors, CB bases and Cb plates on one node each, so no mode inside a
# segment exists in bench kick. Here every segment is the hand-written
# ladder of its fingers on the drawn manifolds (spice/pa_seg_ladder.spice):
#  1. the calibration transient of bench cal gives the code (extracted
#     core);
#  2. a transient of 15 ns from the operating point at that code, RF idle,
#     all four segments laddered; 10 fC into the cascode midpoint of
#     segment 1's outer power finger 0 (the CDCB end) at 1 ns;
#  3. that midpoint less the midpoint of centre finger 5 (beside the tap)
#     of the same segment: the common part of the segment's response
#     cancels, and every mode of outer fingers against the centre remains;
#  4. its largest tone from 10 to 200 GHz, as bench kick reads it, at
#     1.2-3, 3-6 and 12-15 ns; the decay is from the larger of the first
#     two to the last. The same at 0.1-1 ns is printed for the record.
# All four segments carry the ladder: a finger mode that each segment
# allows can also lock between the four, which one ladder beside three
# single-node cells would not let it do, and the ladders add only linear
# elements to the same 48 fingers.
# Setting as bench kick: with no drive gear, 1 ps, the default tolerance,
# read on a 1 ps grid (no carrier); under drive gear, 0.2 ps, reltol 1e-4,
# read on 0.1 ps. KLU, which drive::simulate starts from Sparse's operating
# point where it finds none.
#   tclsh benches/kick_finger.tcl ?LSC? ?PIN?
# LSC scales every manifold inductance of the ladders (1: the drawn
# estimate; 0.5 and 2 bracket the microstrip formula, which takes a plane
# under each line). PIN (dBm available at 73 GHz) adds the same kick under
# drive, read against an unkicked twin: the outer and centre fingers
# differ by 35 mV at the carrier, and the drive alone leaves a floor of
# microvolts across the band. The pair costs about 25 times the idle run.
# At reltol 1e-4 the twins part after the kick by a floor of 1-10 uV tones
# that change frequency from one nanosecond to the next, and the kick's
# own tone at 1.2-3 ns is 26 uV: the driven figure reads that floor, not
# a mode. A driven row needs the check setting (tool notes).
# Prints kick_finger_db (dB, the lesser of the runs' decays; a growing tone
# gives a negative figure) and, for the record, each run's tones and decay.
set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts tone.tcl]
bench::init kick_finger
source [file join $root scripts compress.tcl]
source [file join $root scripts drive.tcl]

lassign $argv lsc pin
if {$lsc eq ""} { set lsc 1 }
if {![string is double -strict $lsc] || $lsc <= 0} { error "kick_finger: LSC must be a positive number, not '$lsc'" }
if {$pin ne "" && ![string is double -strict $pin]} { error "kick_finger: PIN must be a number of dBm, not '$pin'" }
lassign [bench::calibrate] code iqf

# Put the ladder in place of each of pa_core's four segments
set f [open [file join $root spice eband_pa.spice]]; set top [read $f]; close $f
set top [bench::expand $top [file join $root spice]]
foreach k {1 2 3 4} {
    set seg "xs$k b$k brep v$k vcbr c$k crep e$k pa_cell"
    if {[string first $seg $top] < 0} { error "kick_finger: no '$seg' in pa_core" }
    set top [string map [list $seg "xs$k b$k brep v$k vcbr c$k crep e$k pa_seg_ladder lsc=$lsc"] $top]
}
set top ".include $root/spice/pa_seg_ladder.spice\n$top"

set outer xdut.xcore.xs1.x0
set centre xdut.xcore.xs1.x5

# One transient of 15 ns at source amplitude vs (0: idle), with the kick
# or without; returns the outer finger's midpoint less the centre's on its
# grid.
proc run {name vs {kick 1}} {
    global code top outer centre lsc
    lassign [drive::kick_setting $vs] opt tmax grid
    set data [file join $bench::dir ${name}_d05.txt]
    set deck "eband_pa kick_finger: $name, laddered segments, inductance x $lsc
[bench::held_circuit $code "" 1 $top]
vrf rfsrc 0 sin(0 $vs 73e9)
rsrc rfsrc rfin 50
rload rfout 0 50
* 10 fC: 1 mA for 10 ps into the midpoint of segment 1's outer finger
ikick 0 $outer pulse(0 [expr {$kick ? "1m" : "0"}] 1n 1p 1p 9p 1)
@NODESET@
$opt
.control
set num_threads=1
save v($outer) v($centre)
tran 1p 15n 0 $tmax
rusage all
let d05 = v($outer) - v($centre)
set wr_singlescale
set wr_vecnames
wrdata $data d05
.endc
.end"
    set r [drive::simulate $name $deck klu]
    puts [format "* %s: %s, operating point by %s, %.0f s" $name [dict get $r solver] [dict get $r op_route] [dict get $r cpu_s]]
    return [tone::resample [tone::read $data] $grid]
}

set runs {idle 0}
if {$pin ne ""} { lappend runs drive [compress::source_peak $pin 50.0] }
set least Inf
foreach {name vs} $runs {
    set d [run $name $vs]
    set b [expr {$vs > 0 ? [run ${name}_base $vs 0] : ""}]
    lassign [tone::largest $d 0.1e-9 1e-9 73e9 10e9 200e9 3e9 $b] fp ap
    lassign [tone::largest $d 1.2e-9 3e-9 73e9 10e9 200e9 3e9 $b] f0 a0
    lassign [tone::largest $d 3e-9 6e-9 73e9 10e9 200e9 3e9 $b] f1 a1
    lassign [tone::largest $d 12e-9 15e-9 73e9 10e9 200e9 3e9 $b] f2 a2
    # the kick must show (1 nV); below 1 pV a tone is under the solver's resolution
    if {$a0 < 1e-9} { error "kick_finger: the kick shows no tone ($name: $a0 V): is $outer in the circuit?" }
    set decay [expr {20*log10(max($a0, $a1, 1e-12)/max($a2, 1e-12))}]
    puts [format "* %s, manifold inductance x %g, finger 0 less finger 5: before the kick %.2f GHz %.3g V at 0.1-1 ns; %.2f GHz %.3g V at 1.2-3 ns, %.2f GHz %.3g V at 3-6 ns, %.2f GHz %.3g V at 12-15 ns" \
              $name $lsc [expr {$fp/1e9}] $ap [expr {$f0/1e9}] $a0 [expr {$f1/1e9}] $a1 [expr {$f2/1e9}] $a2]
    puts [format "kick_finger_%s_db = %.2f" $name $decay]
    set least [expr {min($least, $decay)}]
}
puts [format "kick_finger_db = %.2f" $least]
