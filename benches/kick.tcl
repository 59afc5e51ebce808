#!/usr/bin/env tclsh
# kick bench
#
# Odd modes under drive: a seeded kick into one finger, and how far the
# largest tone away from the carrier's harmonics decays. Mu sees only the
# ports' even mode; fingers or segments against each other never reach
# RFOUT, and a symmetric netlist stays in step until round-off seeds a mode
# about 20 ns into a run.
#  1. the calibration transient of bench cal gives the code;
#  2. transients of 15 ns from the operating point at that code, RF idle
#     and 73 GHz at +4 dBm available from 50 ohm; each puts 10 fC into the
#     cascode midpoint of one power finger of segment 1 at 1 ns (its node
#     read from the netlist simulated);
#  3. that midpoint less the same finger's midpoint in each other segment
#     (2, 3 and 4): the four segments are one extracted cell on the
#     H-trees, so the drive, the bias settling from the operating point
#     and the common part of the kick's response cancel, and every mode of
#     one segment against another, or of one finger against the rest,
#     remains. Segment 2 mirrors segment 1 exactly; segments 3 and 4 face
#     it across the odd-mode straps, whose resistor sits at the end of
#     segments 1 and 2, so 30-50 uV of the drive near the carrier stays in
#     those two differences and is a floor that the decay reads against
#     (failure notes);
#  4. the largest tone of the three differences from 10 to 200 GHz, 3 GHz
#     clear of the carrier's harmonics and their aliases on the grid read,
#     at 1.2-3 ns (just after the kick), 3-6 ns and 12-15 ns, each window's
#     quadratic trend removed (scripts/tone.tcl); the decay is from the
#     larger of the first two to the last, since a well-damped kick has
#     fallen to the solver's floor (1 pV) by 3 ns. The same differences
#     over 0.1-1 ns, before the kick, are printed for the record.
# The even mode (all segments in step) is not read here: it reaches the
# ports, where mu and its sweep judge it. An unkicked base run, subtracted
# in place of the other segments, cost as much CPU again (failure notes).
# Large-signal setting under drive: gear, 0.2 ps step, reltol 1e-4 (tool
# notes); with no drive 1 ps and the default tolerance.
# Grid: the solver's points are written as they are and resampled here.
# Under drive they carry the carrier's harmonics past 2.5 THz, which a
# 1 ps grid folds into the band (the 39th to 153 GHz, read as a tone that
# grew: failure notes); on a 0.1 ps grid every harmonic up to 30 THz
# folds to within 2 GHz of 73 or 146 GHz, which are left out. With no
# drive there is no carrier, and 1 ps serves. KLU: the driven run
# costs 2.6 times less CPU than with Sparse 1.3, the waveform the same to 1 nV;
# where KLU finds no operating point, drive::simulate starts it from
# Sparse's (scripts/drive.tcl).
# Prints kick_decay_db (the lesser of the two runs' decays, dB; a growing
# tone gives a negative figure) and, for the record, each run's tones and
# decay.
set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts tone.tcl]
bench::init kick
source [file join $root scripts compress.tcl]
source [file join $root scripts drive.tcl]

lassign [bench::calibrate] code iqf
set mid [bench::finger_midpoint]
set nodes [lmap k {1 2 3 4} { string cat xdut.xcore.xs$k. $mid }]

# One transient of 15 ns at a held code with the kick; returns the three
# differences, segment 1 less segments 2, 3 and 4. Under drive the
# large-signal setting (gear, 0.2 ps, reltol 1e-4); with no drive the kick
# is a small signal, and 1 ps at the default tolerance serves.
proc run {name vs} {
    global code nodes
    lassign [drive::kick_setting $vs] opt tmax grid
    set lets {}
    set writes {}
    set files {}
    foreach k {2 3 4} n [lrange $nodes 1 end] {
        set data [file join $bench::dir ${name}_d1$k.txt]
        append lets "let d1$k = v([lindex $nodes 0]) - v($n)\n"
        append writes "wrdata $data d1$k\n"
        lappend files $data
    }
    set deck "[bench::held_deck "kick: $name" $code]
vrf rfsrc 0 sin(0 $vs 73e9)
rsrc rfsrc rfin 50
rload rfout 0 50
* 10 fC: 1 mA for 10 ps into the midpoint of segment 1
ikick 0 [lindex $nodes 0] pulse(0 1m 1n 1p 1p 9p 1)
@NODESET@
$opt
.control
set num_threads=1
save [join [lmap n $nodes { string cat v( $n ) }]]
tran 1p 15n 0 $tmax
rusage all
${lets}set wr_singlescale
set wr_vecnames
$writes.endc
.end"
    set r [drive::simulate $name $deck klu]
    puts [format "* %s: %s, operating point by %s, %.0f s" $name [dict get $r solver] [dict get $r op_route] [dict get $r cpu_s]]
    return [lmap f $files { tone::resample [tone::read $f] $grid }]
}

# The largest tone {f A} of the differences in t1..t2
proc largest {diffs t1 t2} {
    set best {0 0}
    foreach d $diffs {
        set t [tone::largest $d $t1 $t2 73e9 10e9 200e9 3e9]
        if {[lindex $t 1] > [lindex $best 1]} { set best $t }
    }
    return $best
}

# +4 dBm available: Vs = sqrt(8 R P) = 1.002 V peak into 50 ohm
set least Inf
foreach {name vs} {idle 0 drive 1.0023} {
    set diffs [run $name $vs]
    lassign [largest $diffs 0.1e-9 1e-9] fp ap
    lassign [largest $diffs 1.2e-9 3e-9] f0 a0
    lassign [largest $diffs 3e-9 6e-9] f1 a1
    lassign [largest $diffs 12e-9 15e-9] f2 a2
    # the kick must show (1 nV); below 1 pV a tone is under the solver's resolution
    if {$a0 < 1e-9} { error "kick: the kick shows no tone ($name: $a0 V): is the kicked node in the circuit?" }
    # from the kick (its own window, or 3-6 ns where the tone is larger) to
    # 12-15 ns: a well-damped kick is gone below the floor before 3 ns
    set decay [expr {20*log10(max($a0, $a1, 1e-12)/max($a2, 1e-12))}]
    puts [format "* %s: before the kick %.2f GHz %.3g V at 0.1-1 ns; %.2f GHz %.3g V at 1.2-3 ns, %.2f GHz %.3g V at 3-6 ns, %.2f GHz %.3g V at 12-15 ns" \
              $name [expr {$fp/1e9}] $ap [expr {$f0/1e9}] $a0 [expr {$f1/1e9}] $a1 [expr {$f2/1e9}] $a2]
    puts [format "kick_%s_db = %.2f" $name $decay]
    set least [expr {min($least, $decay)}]
}
puts [format "kick_decay_db = %.2f" $least]
