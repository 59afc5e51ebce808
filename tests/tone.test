# Tone measurement cases
#
# scripts/tone.tcl on sampled signals whose answers are known.
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts tone.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
set pi [expr {acos(-1.0)}]

# Build {t v} pairs, 1 ps steps over 0..t2, v from a Tcl expression in t.
proc signal {t2 body} {
    set out {}
    for {set i 0} {$i*1e-12 < $t2} {incr i} {
        set t [expr {$i*1e-12}]
        lappend out [list $t [apply [list t $body] $t]]
    }
    return $out
}

# A 34 GHz tone of 0.1 V beside a 73 GHz carrier of 1 V, over 3 ns (bins
# every 1/3 GHz, so 34 GHz sits on a bin and 73 GHz on one too).
set s1 [signal 3e-9 {expr {sin(2*$::pi*73e9*$t) + 0.1*sin(2*$::pi*34e9*$t)}}]

test tone-1.1 {the 34 GHz tone beside a carrier ten times larger} -body {
    lassign [tone::largest $s1 0 3e-9 73e9 5e9 200e9 3e9] f a
    list [near $f 34e9 1e6] [near $a 0.1 0.002]
} -result {1 1}

test tone-1.2 {with the carrier not left out, the carrier is the largest} -body {
    lassign [tone::largest $s1 0 3e-9 1e15 5e9 200e9 3e9] f a
    list [near $f 73e9 1e6] [near $a 1.0 0.01]
} -result {1 1}

# A decaying 35 GHz tone: 20 dB down over 9 ns (e-folding 3.9 ns).
set tau [expr {9e-9/log(10.0)}]
set s2 [signal 15e-9 {expr {exp(-$t/$::tau)*sin(2*$::pi*35e9*$t)}}]

test tone-2.1 {decay of a known exponential between two windows: 20 dB} -body {
    lassign [tone::largest $s2 3e-9 6e-9 73e9 5e9 200e9 3e9] f1 a1
    lassign [tone::largest $s2 12e-9 15e-9 73e9 5e9 200e9 3e9] f2 a2
    near [expr {20*log10($a1/$a2)}] 20.0 0.1
} -result 1

# A 12 GHz tone of 1 mV on a settling bias: 0.2 V falling as a quadratic
# over the window, which a plain transform would leak into every low bin.
set s3 [signal 3e-9 {expr {0.2*(1 - $t/3e-9)**2 + 1e-3*sin(2*$::pi*12e9*$t)}}]

test tone-2.2 {a quadratic drift is removed: the 12 GHz tone of 1 mV} -body {
    lassign [tone::largest $s3 0 3e-9 73e9 5e9 200e9 3e9] f a
    list [near $f 12e9 1e6] [near $a 1e-3 2e-5]
} -result {1 1}

test tone-2.3 {detrend leaves nothing of a pure quadratic} -body {
    set r [tone::detrend {4.0 1.0 0.0 1.0 4.0}]
    expr {[tcl::mathfunc::max {*}[lmap x $r {expr {abs($x)}}]] < 1e-12}
} -result 1

test tone-2.4 {the aliases of a carrier's harmonics on a 1 ps grid are left out} -body {
    list [tone::near_harmonic 124e9 73e9 3e9 1e-12] [tone::near_harmonic 197e9 73e9 3e9 1e-12] \
         [tone::near_harmonic 146e9 73e9 3e9 1e-12] [tone::near_harmonic 36.5e9 73e9 3e9 1e-12]
} -result {1 1 1 0}

# The 11th harmonic of 73 GHz sampled at 1 ps reads as 197 GHz: a 1 mV
# tone at 35 GHz stays the largest once the alias is left out.
set s4 [signal 3e-9 {expr {0.01*sin(2*$::pi*11*73e9*$t) + 1e-3*sin(2*$::pi*35e9*$t)}}]

test tone-2.5 {an aliased harmonic is not taken for a tone} -body {
    lassign [tone::largest $s4 0 3e-9 73e9 10e9 200e9 3e9] f a
    list [near $f 35e9 1e6] [near $a 1e-3 2e-5]
} -result {1 1}

test tone-2.6 {a base run is taken away: only the kick's tone is left} -body {
    set kicked [signal 3e-9 {expr {sin(2*$::pi*73e9*$t) + 0.3*sin(2*$::pi*20e9*$t) + 1e-4*sin(2*$::pi*40e9*$t)}}]
    set base [signal 3e-9 {expr {sin(2*$::pi*73e9*$t) + 0.3*sin(2*$::pi*20e9*$t)}}]
    lassign [tone::largest $kicked 0 3e-9 73e9 10e9 200e9 3e9 $base] f a
    list [near $f 40e9 1e6] [near $a 1e-4 2e-6]
} -result {1 1}

# The 39th harmonic of 73 GHz (2847 GHz) folds to 153 GHz on a 1 ps grid,
# as under drive in the kick bench: it must be left out, and a real
# 35 GHz tone beside it still found.
set s5 [signal 3e-9 {expr {sin(2*$::pi*73e9*$t) + 0.01*sin(2*$::pi*39*73e9*$t) + 1e-3*sin(2*$::pi*35e9*$t)}}]

test tone-4.1 {the 39th harmonic's alias at 153 GHz on a 1 ps grid is guarded} -body {
    list [tone::near_harmonic 153e9 73e9 3e9 1e-12] [tone::near_harmonic 153e9 73e9 3e9 1e-13]
} -result {1 0}

test tone-4.2 {the folded 39th is not taken for a tone; the 35 GHz tone is} -body {
    lassign [tone::largest $s5 0 3e-9 73e9 10e9 200e9 3e9] f a
    list [near $f 35e9 1e6] [near $a 1e-3 2e-5]
} -result {1 1}

# Points as a solver leaves them (steps of 0.15 and 0.25 ps in turn) of a
# carrier with its 39th harmonic and a real 0.1 mV tone at 153 GHz, where
# the 1 ps grid puts the alias: on a 0.1 ps grid the tone is read.
proc solver_points {t2 body} {
    set out {}
    set t 0.0
    set i 0
    while {$t <= $t2} {
        lappend out [list $t [apply [list t $body] $t]]
        set t [expr {$t + (($i % 2) ? 0.25e-12 : 0.15e-12)}]
        incr i
    }
    return $out
}
set s6 [solver_points 2.01e-9 {expr {sin(2*$::pi*73e9*$t) + 0.01*sin(2*$::pi*39*73e9*$t) + 1e-4*sin(2*$::pi*153e9*$t)}}]

test tone-4.3 {on a 0.1 ps grid a real tone at the 39th's 1 ps alias is read} -body {
    set g [tone::resample $s6 1e-13]
    lassign [tone::largest $g 0 2e-9 73e9 10e9 200e9 3e9] f a
    list [near $f 153e9 1e6] [near $a 1e-4 4e-6]
} -result {1 1}

test tone-4.4 {resampling keeps a straight line exactly and starts on the grid} -body {
    set r [tone::resample {{0.05e-12 1.0} {0.3e-12 1.5} {0.42e-12 1.74}} 0.1e-12]
    list [llength $r] [near [lindex $r 0 0] 0.1e-12 1e-20] [near [lindex $r 0 1] 1.1 1e-12] \
         [near [lindex $r end 0] 0.4e-12 1e-20] [near [lindex $r end 1] 1.7 1e-12]
} -result {4 1 1 1 1}

test tone-4.5 {resampling refuses time that falls} -body {
    tone::resample {{0 0} {2e-12 1} {1e-12 2}} 1e-12
} -returnCodes error -match glob -result {*falls*}

# Goertzel's recurrence against the transform summed term by term: a
# 0.1 V carrier and a 1 nV tone at 10 GHz, 30000 samples of 0.1 ps.
test tone-4.6 {the recurrence's round-off at 10 GHz on 30000 samples} -body {
    set v {}
    for {set i 0} {$i < 30000} {incr i} {
        set t [expr {$i*1e-13}]
        lappend v [expr {0.1*sin(2*$::pi*73e9*$t) + 1e-9*sin(2*$::pi*10e9*$t + 0.3)}]
    }
    lassign [tone::hann $v] y sw
    set w [expr {2*$::pi*10e9*1e-13}]
    set re 0.0; set im 0.0; set i 0
    foreach x $y {
        set re [expr {$re + $x*cos($w*$i)}]
        set im [expr {$im - $x*sin($w*$i)}]
        incr i
    }
    expr {abs([tone::dft $y $w] - hypot($re, $im))*2/$sw < 1e-13}
} -result 1

test tone-3.1 {a step that is not uniform is refused} -body {
    tone::window {{0 0} {1e-12 0} {3e-12 0} {4e-12 0} {5e-12 0} {6e-12 0} {7e-12 0} {8e-12 0}
                  {9e-12 0} {10e-12 0} {11e-12 0} {12e-12 0} {13e-12 0} {14e-12 0} {15e-12 0} {16e-12 0} {17e-12 0}} 0 1
} -returnCodes error -match glob -result {*not uniform*}

test tone-3.2 {a window with too few samples is refused} -body {
    tone::largest $s1 0 5e-12 73e9 5e9 200e9 3e9
} -returnCodes error -match glob -result {*samples*}

cleanupTests
