# Compression measurement cases
#
# scripts/compress.tcl (and drive::measure and drive::check_log of
# scripts/drive.tcl) on sampled signals and sweeps whose answers are known
# in closed form, and on ngspice's own output for the decks and logs in
# tests/cases.
#   tclsh tests/compress.test      (this file alone)
#   tclsh tests/all.tcl            (every *.test in tests/)
# The ngspice cases run ngspice; without it they fail, they do not skip.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts compress.tcl]
source [file join $here .. scripts drive.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
set pi [expr {acos(-1.0)}]
set f0 73e9

# Time column of n samples at step dt from 0, and v(t) from an expression.
proc times {n dt} {
    set t {}
    for {set i 0} {$i < $n} {incr i} { lappend t [expr {$i*$dt}] }
    return $t
}
proc wave {t body} { lmap x $t { apply [list t $body] $x } }

# 3 ns on a 1 ps grid (what drive.tcl writes)
set t [times 3001 1e-12]

# A 73 GHz sine of 1 V at 30 degrees on 0.4 V of DC, with a second
# harmonic of 0.3 V and a third of 0.1 V: 1 V peak into 50 ohm is 10 dBm.
set v1 [wave $t {expr {0.4 + sin(2*$::pi*73e9*$t + $::pi/6) + 0.3*sin(4*$::pi*73e9*$t) + 0.1*cos(6*$::pi*73e9*$t)}}]

test compress-1.1 {Pout of a 1 V sine with DC and harmonics, the window ending at the last sample: 10 dBm} -body {
    near [compress::pout_dbm $t $v1 $f0 3e-9 73] 10.0 1e-9
} -result 1

test compress-1.2 {the phasor's magnitude and phase (sin at 30 degrees: 1 at -60 degrees)} -body {
    lassign [compress::phasor $t $v1 $f0 2e-9 73] re im
    list [near [expr {hypot($re, $im)}] 1.0 1e-9] [near [expr {atan2($im, $re)*180/$::pi}] -60.0 1e-6]
} -result {1 1}

test compress-1.3 {two windows of 146 cycles (2 ns) read the same 10 dBm} -body {
    list [near [compress::pout_dbm $t $v1 $f0 2e-9 146] 10.0 1e-9] \
         [near [compress::pout_dbm $t $v1 $f0 3e-9 146] 10.0 1e-9]
} -result {1 1}

# A 0.2 V sine into 100 ohm: 0.02 V^2/200 ohm = 0.2 mW, -6.99 dBm
test compress-1.4 {Pout into another resistance} -body {
    set v [wave $t {expr {0.2*sin(2*$::pi*73e9*$t)}}]
    near [compress::pout_dbm $t $v $f0 3e-9 73 100.0] [expr {10*log10(0.2**2/200.0/1e-3)}] 1e-9
} -result 1

# A growing envelope: the window reads its own cycles only. The amplitude
# 0.5 V up to 2 ns and 1 V after: the last 73 cycles read 10 dBm, the
# 73 before them 4 dBm.
test compress-1.5 {each window reads only its own cycles} -body {
    set v [wave $t {expr {($t < 2e-9 - 1e-15 ? 0.5 : 1.0)*sin(2*$::pi*73e9*$t)}}]
    list [near [compress::pout_dbm $t $v $f0 3e-9 73] 10.0 1e-6] \
         [near [compress::pout_dbm $t $v $f0 2e-9 73] [expr {10 + 20*log10(0.5)}] 1e-6]
} -result {1 1}

test compress-1.6 {7 cycles are not a whole number of 1 ps steps: an error} -body {
    compress::pout_dbm $t $v1 $f0 3e-9 7
} -returnCodes error -match glob -result {*not a whole number of*steps}

test compress-1.7 {a window end off the grid: an error} -body {
    compress::pout_dbm $t $v1 $f0 2.0004e-9 73
} -returnCodes error -match glob -result {*is not on the grid}

test compress-1.8 {a window that starts before the first sample: an error} -body {
    compress::pout_dbm $t $v1 $f0 0.5e-9 73
} -returnCodes error -match glob -result {*outside the samples*}

test compress-1.9 {a window of 72.5 cycles: an error} -body {
    compress::pout_dbm $t $v1 $f0 3e-9 72.5
} -returnCodes error -match glob -result {*not a whole number of cycles}

test compress-1.10 {a grid that is not uniform: an error} -body {
    set tb [lreplace $t 100 100 [expr {[lindex $t 100] + 0.3e-12}]]
    compress::pout_dbm $tb $v1 $f0 3e-9 73
} -returnCodes error -match glob -result {*step not uniform*}

# Mean: 25 mA of DC under 10 mA of fundamental and 4 mA of second
# harmonic (a class-A supply current under drive)
set i1 [wave $t {expr {25e-3 + 10e-3*sin(2*$::pi*73e9*$t + 1.0) + 4e-3*cos(4*$::pi*73e9*$t)}}]

test compress-2.1 {the mean of a current over whole cycles: 25 mA} -body {
    near [compress::mean $t $i1 $f0 3e-9 73] 25e-3 1e-15
} -result 1

test compress-2.2 {the same over the 73 cycles that end at 2.5 ns} -body {
    near [compress::mean $t $i1 $f0 2.5e-9 73] 25e-3 1e-15
} -result 1

# Extremes: 1 V of 73 GHz on 0.5 V. The 1 ps samples alone miss the crest
# by up to 26 mV; the parabola brings it within 0.2 mV.
set v2 [wave $t {expr {0.5 + sin(2*$::pi*73e9*$t + 0.3)}}]

test compress-2.3 {least and largest of a sine on DC, refined: -0.5 V and 1.5 V} -body {
    lassign [compress::extremes $t $v2 $f0 3e-9 73] lo hi
    list [near $lo -0.5 2e-4] [near $hi 1.5 2e-4]
} -result {1 1}

test compress-2.4 {the crest of a parabola through three samples is exact} -body {
    # y = 2 - (x - 0.3)^2 at x = -1, 0, 1
    near [compress::crest {0.31 1.91 1.51} 1] 2.0 1e-12
} -result 1

# ---- Sweeps ----

test compress-3.1 {source peak: 0 dBm from 50 ohm is 0.6325 V, +4 dBm 1.0023 V} -body {
    list [near [compress::source_peak 0] [expr {sqrt(0.4)}] 1e-12] [near [compress::source_peak 4] 1.0023 1e-4]
} -result {1 1}

# A sweep whose gain falls in proportion to the drive: 12 dB less 2 dB
# per mW available. The gain is 11 dB at 0.5 mW: Pin1dB = -3.0103 dBm,
# OP1dB = 7.9897 dBm, exactly, since the interpolation is linear in mW.
proc slope {pins} {
    lmap p $pins { list $p [expr {$p + 12.0 - 2.0*10**($p/10.0)}] }
}
set lin [slope {-20 -6 -4 -2 0}]

test compress-3.2 {OP1dB and Pin1dB of a gain falling with the drive: 7.9897 dBm at -3.0103 dBm} -body {
    lassign [compress::p1db $lin 12.0] op ip
    list [near $op [expr {10*log10(0.5) + 11}] 1e-9] [near $ip [expr {10*log10(0.5)}] 1e-9]
} -result {1 1}

test compress-3.3 {the points' order does not matter} -body {
    lassign [compress::p1db [lreverse $lin] 12.0] op ip
    near $op [expr {10*log10(0.5) + 11}] 1e-9
} -result 1

test compress-3.4 {the first point already 1 dB down: an error} -body {
    compress::p1db [slope {0 2}] 12.0
} -returnCodes error -match glob -result {*the first point*already*}

test compress-3.5 {no point 1 dB down: an error} -body {
    compress::p1db [slope {-20 -6 -4}] 12.0
} -returnCodes error -match glob -result {*1 dB is not reached}

test compress-3.6 {a repeated Pin: an error} -body {
    compress::p1db {{-20 -8} {-3 8.5} {-3 8.4} {1 10.5}} 12.0
} -returnCodes error -match glob -result {*twice}

# Rapp's limiter of smoothness p (voltage): Vo = G Vi (1 + (G Vi/Vs)^(2p))^(-1/(2p)).
# 1 dB down where (G Vi/Vs)^(2p) = 10^(p/10) - 1, so that
# OP1dB = Psat + 20 log10(x) - 1 with x = (10^(p/10) - 1)^(1/(2p)).
proc rapp {pins g psat p} {
    set out {}
    foreach pin $pins {
        set u [expr {10**(($pin + $g - $psat)/20.0)}]
        lappend out [list $pin [expr {$psat + 20*log10($u) - 10.0/$p*log10(1 + $u**(2*$p))}]]
    }
    return $out
}
set pins {}
for {set x -20.0} {$x <= 16.0} {set x [expr {$x + 0.25}]} { lappend pins $x }
set r2 [rapp $pins 10.0 12.0 2]
set x2 [expr {(10**(2/10.0) - 1)**(1/4.0)}]

test compress-3.7 {OP1dB of Rapp's limiter (p 2, Psat 12 dBm) from points 0.25 dB apart} -body {
    lassign [compress::p1db $r2 10.0] op ip
    near $op [expr {12.0 + 20*log10($x2) - 1}] 0.01
} -result 1

test compress-3.8 {the same from points 3 dB apart, at any offset: within 0.08 dB} -body {
    set worst 0
    foreach off {0 0.5 1 1.5 2 2.5} {
        set pins [list -30]
        for {set x -9.0} {$x < 16} {set x [expr {$x + 3}]} { lappend pins [expr {$x + $off}] }
        lassign [compress::p1db [rapp $pins 10.0 12.0 2] 10.0] op ip
        set worst [expr {max($worst, abs($op - (12.0 + 20*log10($x2) - 1)))}]
    }
    expr {$worst < 0.08}
} -result 1

test compress-3.9 {Psat of the same limiter driven 14 dB past P1dB: 12 dBm} -body {
    near [compress::psat $r2] 12.0 0.05
} -result 1

test compress-3.10 {a sweep that stops at P1dB is not saturated: an error} -body {
    compress::psat [lrange $r2 0 80]
} -returnCodes error -match glob -result {*not saturated}

test compress-3.11 {Psat where Pout falls past its peak: the peak} -body {
    compress::psat {{0 10} {4 12.5} {8 13.1} {12 12.8}}
} -result 13.1

test compress-3.12 {a quantity at a drive between points, linear in mW} -body {
    # 40 mW at 1 mW (0 dBm) and 60 mW at 3 mW: 50 mW at 2 mW (3.0103 dBm)
    list [near [compress::at_drive {{-20 30} {0 40} {4.7712125472 60}} [expr {10*log10(2)}]] 50.0 1e-9] \
         [near [compress::at_drive {{0 40} {4.7712125472 60}} 0] 40.0 1e-12]
} -result {1 1}

test compress-3.13 {a drive outside the points: an error} -body {
    compress::at_drive {{0 40} {3 60}} 5
} -returnCodes error -match glob -result {*outside the points}

test compress-3.14 {PAE: 10 mW out for 1 mW in on 50 mW of DC is 18 %} -body {
    near [compress::pae 0 10 0.05] 18.0 1e-12
} -result 1

test compress-3.15 {PAE with no DC power: an error} -body {
    compress::pae 0 10 0
} -returnCodes error -match glob -result {*P_DC*}

# ---- Reading ----

set tmp [makeDirectory compress_cases]

test compress-4.1 {read a wrdata file of three columns} -body {
    set f [makeFile " time v(rfout) ivcc\n 0.0e+00 1.0e-01 2.0e-03\n" w.txt $tmp]
    set fd [open $f a]
    for {set i 1} {$i < 20} {incr i} { puts $fd [format " %e %e %e" [expr {$i*1e-12}] 0.1 2e-3] }
    close $fd
    set d [compress::read $f]
    list [dict keys $d] [llength [dict get $d time]] [lindex [dict get $d ivcc] 3]
} -result {{time v(rfout) ivcc} 20 2.000000e-03}

test compress-4.2 {a line with a missing field: an error naming the line} -body {
    set text " time v(rfout)\n"
    for {set i 0} {$i < 20} {incr i} { append text [format " %e %e\n" [expr {$i*1e-12}] 0.1] }
    append text " 2.0e-11\n"
    compress::read [makeFile $text w2.txt $tmp]
} -returnCodes error -match glob -result {*line 22 has 1 fields, want 2}

test compress-4.3 {a first column that is not time: an error} -body {
    compress::read [makeFile " frequency S_1_1\n 1 2\n" w3.txt $tmp]
} -returnCodes error -match glob -result {*not time}

test compress-4.4 {a field that is not a number: an error} -body {
    set text " time v(rfout)\n"
    for {set i 0} {$i < 20} {incr i} { append text [format " %e %e\n" [expr {$i*1e-12}] 0.1] }
    append text " 2.0e-11 nan\n"
    compress::read [makeFile $text w4.txt $tmp]
} -returnCodes error -match glob -result {*not a finite number: nan}

# ---- drive::measure on a known run ----

# 2 V rails: 1.8 mA on vcc, 25 mA on vccpa under a 10 mA ripple, 1 nA on
# vddl at 1.2 V; 0.5 V peak at rfout into 50 ohm (0.25/100 W, 3.98 dBm)
set w [dict create time $t \
           v(rfout) [wave $t {expr {0.5*sin(2*$::pi*73e9*$t)}}] \
           ivcc [wave $t {expr {1.8e-3}}] \
           ivccpa $i1 \
           ivddl [wave $t {expr {1e-9}}] \
           pdc [wave $t {expr {2.0*(1.8e-3 + 25e-3 + 10e-3*sin(2*$::pi*73e9*$t + 1.0) + 4e-3*cos(4*$::pi*73e9*$t)) + 1.2e-9}}] \
           vce [wave $t {expr {1.2 + 0.9*sin(2*$::pi*73e9*$t)}}]]

test compress-5.1 {drive::measure: Pout, the rails' means, P_DC and a probe} -body {
    set m [drive::measure $w 3e-9 73 vce]
    list [near [dict get $m pout_dbm] [expr {10*log10(0.25/100.0/1e-3)}] 1e-9] \
         [near [dict get $m i_vccpa] 25e-3 1e-15] [near [dict get $m i_vcc] 1.8e-3 1e-15] \
         [near [dict get $m pdc_w] [expr {2.0*26.8e-3 + 1.2e-9}] 1e-12] \
         [near [dict get $m vce largest] 2.1 2e-4] [near [dict get $m vce mean] 1.2 1e-12]
} -result {1 1 1 1 1 1}

# ---- ngspice's own output ----

set cases [file join $here cases]

# Run a deck of tests/cases with ngspice in the scratch folder; its output
# (ngspice may exit non-zero, which the cases judge from the output).
proc run_case {deck} {
    set old [pwd]
    cd $::tmp
    catch {exec ngspice -b [file join $::cases $deck] 2>@1} out
    cd $old
    return $out
}
proc read_case {name} {
    set f [open [file join $::cases $name]]; set text [read $f]; close $f
    return $text
}

set pad [run_case drive_pad.sp]

test compress-6.1 {a driven deck's log under KLU: the operating point direct, a CPU time} -body {
    set r [drive::check_log $pad klu]
    list [dict get $r op_route] [string is double -strict [dict get $r cpu_s]] [expr {[dict get $r cpu_s] >= 0}]
} -result {direct 1 1}

test compress-6.2 {the same log where Sparse was asked for: an error} -body {
    drive::check_log $pad sparse
} -returnCodes error -match glob -result {*used KLU, not SPARSE 1.3}

test compress-6.3 {ngspice's log of a deck with no operating point: an error} -body {
    drive::check_log [run_case no_op.sp] klu
} -returnCodes error -match glob -result {*no operating point under KLU*}

test compress-6.4 {a log whose operating point became a transient op that finished: an error} -body {
    drive::check_log [read_case op_fallback.log] klu
} -returnCodes error -match glob -result {*fell back to a transient op*}

test compress-6.5 {a Sparse log whose operating point took gmin stepping} -body {
    drive::check_log [read_case op_gmin.log] sparse
} -result {op_route gmin cpu_s 140.5}

test compress-6.6 {a log with no analysis time: an error} -body {
    drive::check_log [regsub -line {^Total analysis time.*$} [read_case op_gmin.log] {}] sparse
} -returnCodes error -match glob -result {*no analysis time}

test compress-6.7 {a log that names no solver: an error} -body {
    drive::check_log [regsub -line {^Using .*$} [read_case op_gmin.log] {}] sparse
} -returnCodes error -match glob -result {*names no linear solver}

# drive::simulate and drive::sparse_op in a scratch run folder. A deck
# with no operating point under KLU goes to Sparse for one; with none
# there either, the error stands and the KLU log is kept.
proc case_deck {deck} {
    string map {"method=gear klu" "method=gear @SOLVER@"} [read_case $deck]
}

test compress-6.8 {no operating point under KLU nor Sparse: an error, the KLU log kept} -setup {
    set bench::dir $tmp
    set bench::who test
    set old [pwd]; cd $tmp
} -body {
    set r [catch {drive::simulate no_op [case_deck no_op.sp] klu} e]
    list $r [file exists [file join $tmp no_op_klu.log]] $drive::klu_ok $drive::nodeset
} -cleanup {
    cd $old
} -result {1 1 1 {}}

test compress-6.9 {Sparse's operating point of a held deck: brf and the cell's current} -setup {
    set old [pwd]; cd $tmp
} -body {
    lassign [drive::sparse_op held [read_case held_op.sp]] brf iq
    list [near $brf 1.0 1e-9] [near $iq 1e-3 1e-12]
} -cleanup {
    cd $old
} -result {1 1}

test compress-6.10 {a held deck that KLU solves runs under KLU, with no nodeset} -setup {
    set old [pwd]; cd $tmp
} -body {
    set r [drive::simulate held [read_case held_op.sp] klu]
    list [dict get $r solver] [dict get $r op_route]
} -cleanup {
    cd $old
} -result {klu direct}

test compress-6.11 {once KLU failed even from the nodeset, a KLU run goes to Sparse} -setup {
    set old [pwd]; cd $tmp
    set drive::klu_ok 0
} -body {
    dict get [drive::simulate held [read_case held_op.sp] klu] solver
} -cleanup {
    cd $old
    set drive::klu_ok 1
} -result sparse

# The pad's waveform as drive.tcl reads it: 2.5 mW available, a quarter
# of it at rfout, -2.0412 dBm; 0.2 ps steps linearised on the 1 ps grid
# read within 0.02 dB.
test compress-7.1 {Pout of the driven pad from ngspice's waveform: -2.04 dBm, over 2-3 ns and 1-3 ns} -body {
    set w [compress::read [file join $tmp drive_pad.txt]]
    set t [dict get $w time]
    set v [dict get $w v(rfout)]
    set want [expr {10*log10(2.5/4)}]
    list [near [compress::pout_dbm $t $v $f0 3e-9 73] $want 0.02] \
         [near [compress::pout_dbm $t $v $f0 3e-9 146] $want 0.02] [llength $t]
} -result {1 1 3001}

test compress-7.2 {the pad's source peak for its available power} -body {
    near [compress::source_peak [expr {10*log10(2.5)}]] 1.0 1e-12
} -result 1

removeDirectory compress_cases
cleanupTests
