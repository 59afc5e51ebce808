# Bias-loop fit cases
#
# Tcltest cases for scripts/fit_bias.tcl (the bias loop's fit), on data
# whose answers are known by hand: the least-squares line, the finger's
# law (1) of the model and its small-draw slope (2), and the overdrive
# that the comparator resolves in a window.
#   tclsh tests/fit_bias.test    (this file alone)
#   tclsh tests/all.tcl          (every *.test in tests/)

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts fit_bias.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# A line through exact points comes back exactly
test fit_bias-1.1 {line through exact points} -body {
    lassign [fit_bias::line {0 1.0 4 3.0 8 5.0 31 16.5}] a b
    list [near $a 1.0 1e-12] [near $b 0.5 1e-12]
} -result {1 1}

test fit_bias-1.2 {a line needs two codes} -body {
    fit_bias::line {16 1.0}
} -returnCodes error -match glob -result {*two codes*}

# The nominal finger carries the nominal current
test fit_bias-2.1 {law at the nominal die} -body {
    near [fit_bias::law 1.0 1.0 7.0 2.0 0.0] 1.0 1e-12
} -result 1

# Without ballast or k, i = a: the current is proportional to area
test fit_bias-2.2 {law without ballast} -body {
    near [fit_bias::law 1.2 1.0 0.0 0.0 0.0] 1.2 1e-10
} -result 1

# Small draws: di/i = s da/a with s = (1 + k)/(1 + x + k), and
# -(1 - s) dr/r for the ballast
test fit_bias-2.3 {law's small-draw slopes} -body {
    set x 7.0; set k 2.0; set d 1e-5
    set s [expr {(1 + $k)/(1 + $x + $k)}]
    set sa [expr {log([fit_bias::law [expr {1 + $d}] 1.0 $x $k 0.0])/log(1 + $d)}]
    set sr [expr {log([fit_bias::law 1.0 [expr {1 + $d}] $x $k 0.0])/log(1 + $d)}]
    list [near $sa $s 1e-4] [near $sr [expr {$s - 1}] 1e-4]
} -result {1 1}

# A node 1 Vt up: Vt dlnI/dV = 1/(1 + x + k) at small steps
test fit_bias-2.4 {law's node slope} -body {
    set x 3.0; set k 1.0; set du 1e-5
    near [expr {log([fit_bias::law 1.0 1.0 $x $k $du])/$du}] [expr {1.0/(1 + $x + $k)}] 1e-4
} -result 1

# Resolve: delays {ov fall rise}; the mean of fall and rise against the
# window, interpolated in ln(ov)
test fit_bias-3.1 {resolve between two overdrives} -body {
    set d {{0.001 50e-9 50e-9} {0.004 30e-9 30e-9}}
    near [fit_bias::resolve $d 40e-9] 0.002 1e-9
} -result 1

test fit_bias-3.2 {resolve at the first overdrive} -body {
    fit_bias::resolve {{0.001 20e-9 30e-9} {0.004 10e-9 10e-9}} 40e-9
} -result 0.001

test fit_bias-3.3 {nothing resolves in the window} -body {
    fit_bias::resolve {{0.001 90e-9 90e-9} {0.004 60e-9 60e-9}} 40e-9
} -returnCodes error -match glob -result {*resolves none*}

cleanupTests
