# Tone measurement
#
# The largest tone of a sampled waveform away from a carrier's harmonics,
# for the kick bench: a Hann-windowed discrete Fourier transform on a
# uniform time grid. `source` it; everything lives in namespace tone.
#
# Data: a list of {t v} pairs at a uniform step, as ngspice writes after
# `linearize` with `set wr_singlescale`: wrdata FILE v(node) gives a header
# line and two columns.

namespace eval tone {}

# Read a two-column wrdata file; an error on any other form.
proc tone::read {file} {
    set fd [open $file r]
    set lines [split [string trim [::read $fd]] \n]
    close $fd
    set data {}
    foreach line [lrange $lines 1 end] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 || ![string is double -strict [lindex $f 0]] || ![string is double -strict [lindex $f 1]]} {
            error "tone::read: $file: not two numbers: \"$line\""
        }
        lappend data $f
    }
    if {[llength $data] < 16} { error "tone::read: $file: [llength $data] points" }
    return $data
}

# The samples with t1 <= t < t2, and their step; an error if the step is
# not uniform to 1 %.
proc tone::window {data t1 t2} {
    set v {}
    set t {}
    foreach p $data {
        lassign $p ti vi
        if {$ti >= $t1 && $ti < $t2} { lappend t $ti; lappend v $vi }
    }
    set n [llength $v]
    if {$n < 16} { error "tone::window: $n samples from $t1 to $t2 s" }
    set dt [expr {([lindex $t end] - [lindex $t 0]) / ($n - 1)}]
    for {set i 1} {$i < $n} {incr i} {
        set d [expr {[lindex $t $i] - [lindex $t [expr {$i - 1}]]}]
        if {abs($d - $dt) > 0.01*$dt} { error "tone::window: step not uniform at [lindex $t $i] s" }
    }
    return [list $v $dt]
}

# Amplitude of the tone at f in the samples v (step dt): a Hann window,
# scaled so that a sine of amplitude A on a bin reads A.
proc tone::amplitude {v dt f} {
    set n [llength $v]
    set w [expr {2*acos(-1)*$f*$dt}]
    set re 0.0
    set im 0.0
    set sw 0.0
    set i 0
    foreach x $v {
        set h [expr {0.5 - 0.5*cos(2*acos(-1)*$i/($n - 1))}]
        set re [expr {$re + $h*$x*cos($w*$i)}]
        set im [expr {$im - $h*$x*sin($w*$i)}]
        set sw [expr {$sw + $h}]
        incr i
    }
    expr {2*hypot($re, $im)/$sw}
}

# The samples less their least-squares quadratic: a bias that still
# settles through the window would otherwise leak into the lowest bins.
proc tone::detrend {v} {
    set n [llength $v]
    # normal equations of a + b u + c u^2, u from -1 to 1
    foreach k {0 1 2 3 4} { set s$k 0.0 }
    foreach k {0 1 2} { set y$k 0.0 }
    set i 0
    foreach x $v {
        set u [expr {2.0*$i/($n - 1) - 1.0}]
        set s0 [expr {$s0 + 1}]; set s1 [expr {$s1 + $u}]; set s2 [expr {$s2 + $u*$u}]
        set s3 [expr {$s3 + $u*$u*$u}]; set s4 [expr {$s4 + $u*$u*$u*$u}]
        set y0 [expr {$y0 + $x}]; set y1 [expr {$y1 + $u*$x}]; set y2 [expr {$y2 + $u*$u*$x}]
        incr i
    }
    # solve the 3 x 3 system by Cramer's rule
    set det [expr {$s0*($s2*$s4 - $s3*$s3) - $s1*($s1*$s4 - $s3*$s2) + $s2*($s1*$s3 - $s2*$s2)}]
    set a [expr {($y0*($s2*$s4 - $s3*$s3) - $s1*($y1*$s4 - $s3*$y2) + $s2*($y1*$s3 - $s2*$y2))/$det}]
    set b [expr {($s0*($y1*$s4 - $s3*$y2) - $y0*($s1*$s4 - $s3*$s2) + $s2*($s1*$y2 - $y1*$s2))/$det}]
    set c [expr {($s0*($s2*$y2 - $y1*$s3) - $s1*($s1*$y2 - $y1*$s2) + $y0*($s1*$s3 - $s2*$s2))/$det}]
    set out {}
    set i 0
    foreach x $v {
        set u [expr {2.0*$i/($n - 1) - 1.0}]
        lappend out [expr {$x - $a - $b*$u - $c*$u*$u}]
        incr i
    }
    return $out
}

# Whether f lies within guard of a harmonic n*fc (1 <= n <= nmax) or of
# its alias on the sampling grid 1/dt: a sampled carrier's high harmonics
# fold back into the band (the 11th and 12th of 73 GHz land at 197 and
# 124 GHz on a 1 ps grid). nmax: the harmonics that a transient of 0.2 ps
# steps resolves, up to 2.5 THz.
proc tone::near_harmonic {f fc guard dt {nmax ""}} {
    set fs [expr {1.0/$dt}]
    if {$nmax eq ""} { set nmax [expr {int(2.5e12/$fc)}] }
    for {set n 1} {$n <= $nmax} {incr n} {
        set h [expr {$n*$fc}]
        set a [expr {abs($h - round($h/$fs)*$fs)}]
        if {abs($f - $h) < $guard || abs($f - $a) < $guard} { return 1 }
    }
    return 0
}

# tone::largest DATA T1 T2 FC F1 F2 GUARD ?BASE?
# The largest tone {f A} in the window t1..t2, its quadratic trend removed,
# on the bins k/(t2-t1) from F1 to F2, leaving out every bin within GUARD
# of a harmonic n*FC (n >= 1) or of its alias. With BASE (the same grid),
# the tone of DATA - BASE.
proc tone::largest {data t1 t2 fc f1 f2 guard {base ""}} {
    lassign [window $data $t1 $t2] v dt
    if {$base ne ""} {
        lassign [window $base $t1 $t2] vb dtb
        if {[llength $vb] != [llength $v] || abs($dtb - $dt) > 0.001*$dt} {
            error "tone::largest: the base is not on the same grid"
        }
        set v [lmap x $v y $vb {expr {$x - $y}}]
    }
    set v [detrend $v]
    set df [expr {1.0/([llength $v]*$dt)}]
    set best {0 0.0}
    for {set k [expr {int(ceil($f1/$df))}]} {$k*$df <= $f2} {incr k} {
        set f [expr {$k*$df}]
        if {[near_harmonic $f $fc $guard $dt]} continue
        set a [amplitude $v $dt $f]
        if {$a > [lindex $best 1]} { set best [list $f $a] }
    }
    return $best
}
