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
#     read from the netlist simulated); each has a base run, the same
#     without the kick, that the kicked run is taken against;
#  3. the largest tone from 10 to 200 GHz, 3 GHz clear of the carrier's
#     harmonics and their aliases on the 1 ps grid,
#     at that midpoint in 1.2-3 ns (just after the kick), 3-6 ns and
#     12-15 ns, each window's quadratic trend removed (scripts/tone.tcl);
#     the decay is from the larger of the first two to the last, since a
#     well-damped kick has fallen to the solver's floor (1 pV) by 3 ns.
# Large-signal setting under drive: gear, 0.2 ps step, reltol 1e-4 (tool
# notes); with no drive 1 ps and the default tolerance. KLU: the driven run
# costs 2.6 times less CPU than with Sparse 1.3, the waveform the same to 1 nV.
# Prints kick_decay_db (the lesser of the two runs' decays, dB; a growing
# tone gives a negative figure) and, for
# the record, each run's tone and decay.
set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts tone.tcl]
bench::init kick

lassign [bench::calibrate] code iqf
set node xdut.xcore.xs1.[bench::finger_midpoint]

# One transient of 15 ns at a held code; kick 1 puts the 10 fC in. Under
# drive the large-signal setting (gear, 0.2 ps, reltol 1e-4); with no drive
# the kick is a small signal, and 1 ps at the default tolerance serves.
proc run {name vs kick} {
    global code node
    if {$vs > 0} {
        set opt ".option method=gear reltol=1e-4 klu"
        set tmax 0.2p
    } else {
        set opt ".option method=gear klu"
        set tmax 1p
    }
    set data [file join $bench::dir $name.txt]
    set deck "[bench::held_deck "kick: $name" $code]
vrf rfsrc 0 sin(0 $vs 73e9)
rsrc rfsrc rfin 50
rload rfout 0 50
* 10 fC: 1 mA for 10 ps into the midpoint
ikick 0 $node pulse(0 [expr {$kick ? "1m" : "0"}] 1n 1p 1p 9p 1)
$opt
.control
set num_threads=1
save v($node)
tran 1p 15n 0 $tmax
linearize v($node)
set wr_singlescale
set wr_vecnames
wrdata $data v($node)
.endc
.end"
    bench::ngspice $name $deck
    return [tone::read $data]
}

# +4 dBm available: Vs = sqrt(8 R P) = 1.002 V peak into 50 ohm. The
# kick's tone is taken against the same run without the kick, so that
# neither the drive nor the bias settling from the operating point counts.
set least Inf
foreach {name vs} {idle 0 drive 1.0023} {
    set d [run $name $vs 1]
    set base [run ${name}_base $vs 0]
    lassign [tone::largest $d 1.2e-9 3e-9 73e9 10e9 200e9 3e9 $base] f0 a0
    lassign [tone::largest $d 3e-9 6e-9 73e9 10e9 200e9 3e9 $base] f1 a1
    lassign [tone::largest $d 12e-9 15e-9 73e9 10e9 200e9 3e9 $base] f2 a2
    # the kick must show (1 nV); below 1 pV a tone is under the solver's resolution
    if {$a0 < 1e-9} { error "kick: the kick shows no tone ($name: $a0 V): is the kicked node in the circuit?" }
    # from the kick (its own window, or 3-6 ns where the tone is larger) to
    # 12-15 ns: a well-damped kick is gone below the floor before 3 ns
    set decay [expr {20*log10(max($a0, $a1, 1e-12)/max($a2, 1e-12))}]
    puts [format "* %s: %.2f GHz %.3g V at 1.2-3 ns, %.2f GHz %.3g V at 3-6 ns, %.2f GHz %.3g V at 12-15 ns" \
              $name [expr {$f0/1e9}] $a0 [expr {$f1/1e9}] $a1 [expr {$f2/1e9}] $a2]
    puts [format "kick_%s_db = %.2f" $name $decay]
    set least [expr {min($least, $decay)}]
}
puts [format "kick_decay_db = %.2f" $least]
