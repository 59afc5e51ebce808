# Loop-gain probe cases
#
# Tcltest cases for scripts/loop.tcl (Tian's loop-gain probe),
# on loops of ideal elements whose answers are known by hand.
#   tclsh tests/loop.test        (this file alone)
#   tclsh tests/all.tcl          (every *.test in tests/)
# The cases run ngspice; without it they fail, they do not skip.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loop.tcl]

# Scratch folder for the decks; removed at the end.
set tmproot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmproot loop_test_[pid]]
file mkdir $tmp

set pi [expr {acos(-1.0)}]
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# Two-pole loop T(s) = a0 k / ((1 + s/w1)(1 + s/w2)), k = r2/(r1 + r2).
# The driving side (a VCVS behind r1) and the driven side (r2 to ground) both
# load the break, so a voltage ratio alone would read a0 (1 + r1/r2) instead.
# Poles by ideal R-C sections between unity buffers; the inversion of the
# first VCVS makes the feedback negative.
proc two_pole {a0 f1 f2 r1 r2 {probe 1}} {
    set c1 [expr {1.0 / (2 * $::pi * 1e3 * $f1)}]
    set c2 [expr {1.0 / (2 * $::pi * 1e3 * $f2)}]
    set t "* two-pole loop of ideal elements
e1 n1 0 to 0 [expr {-$a0}]
rp1 n1 p1 1k
cp1 p1 0 $c1
e2 n2 0 p1 0 1
rp2 n2 p2 1k
cp2 p2 0 $c2
e3 n3 0 p2 0 1
r1 n3 from $r1
r2 to 0 $r2
"
    if {$probe} { append t [loop::probe from to] }
    return $t
}

# The same loop inside a subcircuit, the probe in the subcircuit's body.
proc two_pole_sub {a0 f1 f2 r1 r2} {
    return ".subckt lp
[two_pole $a0 $f1 $f2 $r1 $r2]
.ends
x1 lp
"
}

# Hand answer: |T| = 1 where (1 + x/f1^2)(1 + x/f2^2) = (a0 k)^2, x = f^2.
proc hand {a0 f1 f2 k} {
    set g [expr {$a0 * $k}]
    set a [expr {1.0 / ($f1*$f1*$f2*$f2)}]
    set b [expr {1.0/($f1*$f1) + 1.0/($f2*$f2)}]
    set c [expr {1.0 - $g*$g}]
    set x [expr {(-$b + sqrt($b*$b - 4*$a*$c)) / (2*$a)}]
    set fc [expr {sqrt($x)}]
    set pm [expr {180.0 - (atan($fc/$f1) + atan($fc/$f2)) * 180.0 / $::pi}]
    return [list $fc $pm [expr {20*log10($g)}]]
}

# ---- 1. A loaded two-pole loop, a0 = 2000, k = 1/2, poles 1 kHz and 1 MHz ----
lassign [hand 2000 1e3 1e6 0.5] fc1 pm1 t01
# a failed run leaves r1 as its message, and every case below then fails
if {[catch {loop::measure [two_pole 2000 1e3 1e6 1k 1k] -dir $tmp -name case1 \
            -start 10 -stop 1e9 -ppd 100} r1]} {
    set r1 [dict create pm_deg "error: $r1" fc_hz NaN t0_db NaN gm_db NaN]
}

test loop-1.1 {two-pole loop: crossover as by hand (within 0.5 %)} -body {
    near [dict get $r1 fc_hz] $fc1 [expr {0.005 * $fc1}]
} -result 1

test loop-1.2 {two-pole loop: phase margin as by hand (within 0.2 deg)} -body {
    near [dict get $r1 pm_deg] $pm1 0.2
} -result 1

test loop-1.3 {two-pole loop: DC loop gain a0 k, the loading of the break included} -body {
    near [dict get $r1 t0_db] $t01 0.01
} -result 1

test loop-1.4 {two-pole loop: no -180 deg crossing, gain margin Inf} -body {
    dict get $r1 gm_db
} -result Inf

test loop-1.5 {hand figures of case 1 (a check on the test itself)} -body {
    list [expr {round([lindex [hand 2000 1e3 1e6 0.5] 1])}]
} -result 52

# ---- 2. The same loop inside a subcircuit (probe given by -path) ----
test loop-2.1 {probe inside a subcircuit: same margin} -body {
    set r2 [loop::measure [two_pole_sub 2000 1e3 1e6 1k 1k] -path x1 \
                -dir $tmp -name case2 -start 10 -stop 1e9 -ppd 100]
    near [dict get $r2 pm_deg] $pm1 0.2
} -result 1

# ---- 3. A third pole gives a gain margin: poles 1 kHz, 1 MHz, 1 MHz ----
# The phase reaches -180 deg where atan(f/1e3) + 2 atan(f/1e6) = 180 deg,
# near f = 1e6 * tan((180 - 90 + delta)/2); there |T| is read by hand below.
test loop-3.1 {three poles: gain margin as by hand (within 0.1 dB)} -body {
    set t "[two_pole 2000 1e3 1e6 1k 1k 0]
e4 n4 0 to2 0 1
rp3 n4 p3 1k
cp3 p3 0 [expr {1.0 / (2 * $::pi * 1e3 * 1e6)}]
"
    # move the driven node behind the third pole: to -> p3 -> e1
    set t [string map {"e1 n1 0 to 0" "e1 n1 0 p3 0" "r2 to 0" "r2 to2 0"} $t]
    append t [loop::probe from to2]
    set r3 [loop::measure $t -dir $tmp -name case3 -start 10 -stop 1e9 -ppd 200]
    # hand: find f180 by bisection, then |T| there
    set lo 1e5; set hi 1e8
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($lo*$hi)}]
        set ph [expr {atan($m/1e3) + 2*atan($m/1e6)}]
        if {$ph < $::pi} { set lo $m } else { set hi $m }
    }
    set mag [expr {1000.0 / (sqrt(1+($m/1e3)**2) * (1+($m/1e6)**2))}]
    near [dict get $r3 gm_db] [expr {-20*log10($mag)}] 0.1
} -result 1

# ---- 4. Failures are errors, never numbers ----
test loop-4.1 {a circuit without the probe is refused} -body {
    loop::measure [two_pole 2000 1e3 1e6 1k 1k 0] -dir $tmp -name case4
} -returnCodes error -match glob -result {*holds no probe*}

test loop-4.2 {a positive-feedback loop is an error} -body {
    set t [string map {"e1 n1 0 to 0 -2000" "e1 n1 0 to 0 2000"} [two_pole 2000 1e3 1e6 1k 1k]]
    loop::measure $t -dir $tmp -name case5 -start 10 -stop 1e9
} -returnCodes error -match glob -result {*positive feedback*}

test loop-4.3 {an ngspice error ends the measure} -body {
    loop::measure "[two_pole 2000 1e3 1e6 1k 1k]\nxbad a b nosuchcell\n" \
        -dir $tmp -name case6
} -returnCodes error -match glob -result {*loop::measure*}

test loop-4.4 {a loop below unity gain has no crossover: error} -body {
    loop::measure [two_pole 0.5 1e3 1e6 1k 1k] -dir $tmp -name case7
} -returnCodes error -match glob -result {*no crossover*}

test loop-4.5 {an unknown option is an error} -body {
    loop::measure [two_pole 2000 1e3 1e6 1k 1k] -nosuch 1
} -returnCodes error -match glob -result {*unknown option*}

# ---- 5. loop::break_gate: the break made at a device's input in a netlist ----
set cells5 {.subckt amp vcc out vss
XM1 d out s vss sg13_hv_nmos w={wa} l=1u ng=1 m=1
XM2 out d vcc vcc sg13_hv_pmos w=4u l=1u
.ends
.subckt other a b
XM1 a a b b sg13_hv_nmos w=1u l=1u
.ends
}

test loop-5.1 {break_gate: gate moved, probe before .ends, the rest untouched} -body {
    set t [loop::break_gate $cells5 amp XM1 out]
    list [regexp -line {^XM1 d out_sns s vss sg13_hv_nmos w=\{wa\} l=1u ng=1 m=1$} $t] \
         [regexp {XM2 out d vcc vcc sg13_hv_pmos w=4u l=1u\nvloopprobe out_sns out dc 0 ac 0\n} $t] \
         [regexp -line {^XM1 a a b b sg13_hv_nmos w=1u l=1u$} $t] \
         [regexp -all {vloopprobe} $t]
} -result {1 1 1 1}

test loop-5.2 {break_gate: a device whose gate is another node is an error} -body {
    loop::break_gate $cells5 amp XM2 out
} -returnCodes error -match glob -result {*XM2 has d at word 2, not out*}

test loop-5.3 {break_gate: a missing device or subcircuit is an error} -body {
    list [catch {loop::break_gate $cells5 amp XM9 out} m1] [string match {*no XM9*} $m1] \
         [catch {loop::break_gate $cells5 nosuch XM1 out} m2] [string match {*no subcircuit nosuch*} $m2]
} -result {1 1 1 1}

test loop-5.4 {break_gate on the loaded two-pole loop in a subcircuit: margin as by hand} -body {
    # the loop closed on node x, then broken at e1's controlling node (word 3);
    # r2 stays on the driving side, so T is a0 k as in case 1
    set t [string map {"n3 from" "n3 x" "r2 to 0" "r2 x 0" "e1 n1 0 to 0" "e1 n1 0 x 0"} \
               [two_pole 2000 1e3 1e6 1k 1k 0]]
    set t [loop::break_gate ".subckt lp\n$t.ends\nx1 lp\n" lp e1 x 3]
    set r5 [loop::measure $t -path x1 -dir $tmp -name case8 -start 10 -stop 1e9 -ppd 100]
    near [dict get $r5 pm_deg] $pm1 0.2
} -result 1

file delete -force $tmp
# ---- 6. The lag allowed at the sweep's start ----
# T = 1000/((1 + jf/1e3)(1 + jf/1e7)) sampled from 200 kHz: the first pole is
# passed (phase near -90 deg at the start); by hand the crossover is where
# |T| = 1 and the margin is 180 - atan(fc/1e3) - atan(fc/1e7).
proc recs {f0} {
    set out {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {$f0 * 10**($k/40.0)}]
        set d1 [list 1.0 [expr {$f/1e3}]]
        set d2 [list 1.0 [expr {$f/1e7}]]
        # 1000 / (d1 d2)
        set re [expr {[lindex $d1 0]*[lindex $d2 0] - [lindex $d1 1]*[lindex $d2 1]}]
        set im [expr {[lindex $d1 0]*[lindex $d2 1] + [lindex $d1 1]*[lindex $d2 0]}]
        set m2 [expr {$re*$re + $im*$im}]
        lappend out [list $f [expr {1000*$re/$m2}] [expr {-1000*$im/$m2}]]
    }
    return $out
}

test loop-6.1 {a start past the first pole reads 91 deg of lag: refused by default} -body {
    loop::margins [recs 2e5]
} -returnCodes error -match glob -result {*positive feedback*}

test loop-6.2 {the same with a lag of 135 allowed: the margin as by hand} -body {
    set r [loop::margins [recs 2e5] 135]
    # |T| = 1 where 1000 = sqrt(1 + (f/1e3)^2) sqrt(1 + (f/1e7)^2): f = 995.085 kHz
    set fc 995084.9941776383
    list [near [dict get $r fc_hz] $fc [expr {0.01*$fc}]] \
         [near [dict get $r pm_deg] [expr {180 - atan($fc/1e3)*180/$pi - atan($fc/1e7)*180/$pi}] 0.3]
} -result {1 1}

test loop-6.3 {a lag of more than 135 deg is no sign at all} -body {
    loop::margins [recs 2e5] 150
} -returnCodes error -match glob -result {*cannot tell*}

cleanupTests
