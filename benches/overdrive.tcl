#!/usr/bin/env tclsh
# overdrive bench
#
# Odd modes under overdrive and the bias's recovery after it: +11 dBm
# available at 73 GHz for 15 ns, then no drive.
#  1. the calibration transient of bench cal gives the code;
#  2. one transient of 15 + RECOVER ns from the operating point at that
#     code (gear, reltol 1e-4, KLU: scripts/drive.tcl), 10 fC into one
#     power finger's cascode midpoint of segment 1 at 1 ns to seed the odd
#     modes; the drive stops at a zero crossing, 15 ns being 1095 whole
#     cycles, by a second source in antiphase from 15 ns on;
#  3. the segment pairs against each other, (1 + 2) - (3 + 4), and
#     segment 1 against 3 and against 2, at the midpoints: the largest tone
#     from 10 to 200 GHz away from the carrier's harmonics and their
#     aliases (scripts/tone.tcl) in each 3 ns window from 3 to 15 ns, its
#     growth from window to window, and its decay from the larger of the
#     windows 1.2-3 and 3-6 ns (the kick) to 12-15 ns, as bench kick reads it,
#     on the solver's points resampled to 0.1 ps (no harmonic of the carrier
#     folds into the band there: scripts/tone.tcl);
#  4. the cell's current i(vvccpa), each 1 ns mean, against its operating
#     point: the time after the drive ends until it is within 2 % and stays.
# The step: the maximum step is set for the odd mode alone (1 ps, 27
# points a cycle of a 36.5 GHz mode), and under drive ngspice's error
# control at reltol 1e-4 takes shorter steps; the count of time points it
# took is printed, and `tclsh benches/overdrive.tcl check` reruns the
# driven 15 ns alone at the 0.2 ps of every other driven bench (there
# iq_end_ma is the current at 15 ns, and no iq_recover_ns).
# Prints overdrive_decay_db, overdrive_growth_db (the largest growth from
# one window to the next, dB), overdrive_tone_mv, iq_recover_ns,
# iq_idle_ma, iq_end_ma (the 1 ns mean just after the drive) and
# transient_cpu_s.
set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts tone.tcl]
bench::init overdrive
source [file join $root scripts compress.tcl]
source [file join $root scripts drive.tcl]

set check [expr {$argv eq "check"}]
set pin 11.0
set tdrive 15e-9
set recover [expr {$check ? 0 : 200e-9}]
set tmax [expr {$check ? "0.2p" : "1p"}]

lassign [bench::calibrate] code iqf
set mid [bench::finger_midpoint]
set nodes [lmap k {1 2 3 4} { string cat xdut.xcore.xs$k. $mid }]
lassign $nodes n1 n2 n3 n4

# Run the transient; the differences and the cell's current on a 1 ps grid
set vs [compress::source_peak $pin]
set stop [expr {$tdrive + $recover}]
set data [file join $bench::dir overdrive.txt]
set deck "[bench::held_deck "overdrive: +$pin dBm for 15 ns, then none" $code]
vrf1 rfa 0 sin(0 [format %.6g $vs] 73e9 0 0 0)
vrf2 rfsrc rfa sin(0 [format %.6g $vs] 73e9 [format %g $tdrive] 0 180)
rsrc rfsrc rfin 50
rload rfout 0 50
* 10 fC: 1 mA for 10 ps into the midpoint of segment 1, with 3 ps edges
* (with 1 ps edges Sparse stopped at fast_cold on 'timestep too small' in
* the run-mode replica's saturated CE, 11 ps after the kick)
ikick 0 $n1 pulse(0 1m 1n 3p 3p 7p 1)
@NODESET@
.option method=gear reltol=1e-4 @SOLVER@
.control
set num_threads=1
save v($n1) v($n2) v($n3) v($n4) i(vvccpa)
tran 1p [format %g $stop] 0 $tmax
rusage all
let nt = length(time)
print nt
let pairs = v($n1) + v($n2) - v($n3) - v($n4)
let d13 = v($n1) - v($n3)
let d12 = v($n1) - v($n2)
let icell = -i(vvccpa)
set wr_singlescale
set wr_vecnames
wrdata $data pairs d13 d12 icell
.endc
.end"
set run [drive::simulate overdrive $deck klu]
set cpu [dict get $run cpu_s]
puts [format "* overdrive: %s, operating point by %s, %.0f s" [dict get $run solver] [dict get $run op_route] $cpu]

# Steps taken: the solver's time points under drive and after, from the log
set f [open [file join $bench::dir overdrive.log]]; set log [read $f]; close $f
if {![regexp -line {^\s*nt\s*=\s*(\S+)} $log -> npts]} { error "overdrive: the log gives no count of time points" }
puts [format "* %d time points over %.0f ns" [expr {int($npts)}] [expr {$stop*1e9}]]

# Read the columns: the driven part on 0.1 ps, the cell's current on 1 ps
set w [compress::read $data]
set traw [dict get $w time]
set cols {pairs d13 d12}
foreach c $cols {
    set raw {}
    foreach ti $traw v [dict get $w $c] { if {$ti <= $tdrive} { lappend raw [list $ti $v] } }
    set wave($c) [tone::resample $raw 0.1e-12]
}
set t {}
set icell {}
foreach p [tone::resample [lmap ti $traw v [dict get $w icell] { list $ti $v }] 1e-12] {
    lappend t [lindex $p 0]
    lappend icell [lindex $p 1]
}

# The largest tone of the three differences in t1..t2
proc largest {t1 t2} {
    global cols wave
    set best {0 0}
    foreach c $cols {
        set x [tone::largest $wave($c) $t1 $t2 73e9 10e9 200e9 3e9]
        if {[lindex $x 1] > [lindex $best 1]} { set best $x }
    }
    return $best
}

set windows {{1.2e-9 3e-9} {3e-9 6e-9} {6e-9 9e-9} {9e-9 12e-9} {12e-9 15e-9}}
set amps {}
foreach win $windows {
    lassign $win a b
    lassign [largest $a $b] f amp
    puts [format "* %4.1f-%4.1f ns: %.2f GHz %.3g V" [expr {$a*1e9}] [expr {$b*1e9}] [expr {$f/1e9}] $amp]
    lappend amps $amp
}
if {[lindex $amps 0] < 1e-9} { error "overdrive: the kick shows no tone ([lindex $amps 0] V): is the kicked node in the circuit?" }
set growth -Inf
for {set i 2} {$i < [llength $amps]} {incr i} {
    set g [expr {20*log10(max([lindex $amps $i], 1e-12)/max([lindex $amps [expr {$i-1}]], 1e-12))}]
    set growth [expr {max($growth, $g)}]
}
set decay [expr {20*log10(max([lindex $amps 0], [lindex $amps 1], 1e-12)/max([lindex $amps end], 1e-12))}]
set tonemax [tcl::mathfunc::max {*}$amps]

# The cell's current: 1 ns means, against the operating point
set idle [lindex $icell 0]
proc mean_ns {t v t1} {
    set s 0.0; set n 0
    foreach ti $t vi $v {
        if {$ti >= $t1 && $ti < $t1 + 1e-9} { set s [expr {$s + $vi}]; incr n }
    }
    if {$n == 0} { error "overdrive: no samples at [expr {$t1*1e9}] ns" }
    expr {$s/$n}
}
set iend [mean_ns $t $icell $tdrive]
puts [format "* cell current: %.4f mA at the operating point, %.4f mA over 14-15 ns, %.4f mA over 15-16 ns" \
          [expr {$idle*1e3}] [expr {[mean_ns $t $icell 14e-9]*1e3}] [expr {$iend*1e3}]]
if {!$check} {
    # the last 1 ns window outside 2 %, from the drive's end
    set last $tdrive
    for {set t1 $tdrive} {$t1 + 1e-9 <= $stop + 1e-15} {set t1 [expr {$t1 + 1e-9}]} {
        set m [mean_ns $t $icell $t1]
        if {abs($m/$idle - 1) > 0.02} { set last [expr {$t1 + 1e-9}] }
        if {abs(fmod(($t1 - $tdrive)*1e9 + 0.5, 20)) < 1} {
            puts [format "* %5.1f ns: %.4f mA (%+.2f %%)" [expr {$t1*1e9}] [expr {$m*1e3}] [expr {100*($m/$idle - 1)}]]
        }
    }
    # a current not back by the end gives no figure, and the row fails
    if {$last >= $stop - 1e-12} {
        puts [format "* the cell's current is still outside 2 %% at %.0f ns: no iq_recover_ns" [expr {$stop*1e9}]]
    } else {
        puts [format "iq_recover_ns = %.1f" [expr {($last - $tdrive)*1e9}]]
    }
}
puts [format "overdrive_decay_db = %.2f" $decay]
puts [format "overdrive_growth_db = %.2f" $growth]
puts [format "overdrive_tone_mv = %.4g" [expr {$tonemax*1e3}]]
puts [format "iq_idle_ma = %.4f" [expr {$idle*1e3}]]
puts [format "iq_end_ma = %.4f" [expr {$iend*1e3}]]
puts [format "transient_cpu_s = %.0f" $cpu]
