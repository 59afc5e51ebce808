# Tone measurement
#
# The largest tone of a sampled waveform away from a carrier's harmonics,
# for the kick bench: a Hann-windowed discrete Fourier transform on a
# uniform time grid. `source` it; everything lives in namespace tone.
#
# Data: a list of {t v} pairs at a uniform step. With `set
# wr_singlescale`, wrdata FILE v(node) gives a header line and two
# columns: the solver's own points, which tone::resample puts on a grid,
# or ngspice's `linearize` on its transient's step.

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

# The Hann-windowed samples of v and the window's sum: {y sw}.
proc tone::hann {v} {
    set n [llength $v]
    set k [expr {2*acos(-1)/($n - 1)}]
    set y {}
    set sw 0.0
    set i 0
    foreach x $v {
        set h [expr {0.5 - 0.5*cos($k*$i)}]
        lappend y [expr {$h*$x}]
        set sw [expr {$sw + $h}]
        incr i
    }
    return [list $y $sw]
}

# Magnitude of the transform of the samples y at w radians a sample.
# Goertzel's recurrence costs one expr a sample, a third of a rotating
# phasor's; its round-off over 30000 samples at 10 GHz on a 0.1 ps grid
# is 1e-8 of the samples' own size (tone-4.2).
proc tone::dft {y w} {
    set k [expr {2*cos($w)}]
    set s1 0.0
    set s2 0.0
    foreach x $y {
        set s0 [expr {$x + $k*$s1 - $s2}]
        set s2 $s1
        set s1 $s0
    }
    expr {hypot($s1 - $s2*cos($w), $s2*sin($w))}
}

# Amplitude of the tone at f in the samples v (step dt): a Hann window,
# scaled so that a sine of amplitude A on a bin reads A.
proc tone::amplitude {v dt f} {
    lassign [hann $v] y sw
    expr {2*[dft $y [expr {2*acos(-1)*$f*$dt}]]/$sw}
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
# its alias on the sampling grid 1/dt: a sampled carrier's harmonics fold
# to |n*fc - k/dt| (the 39th of 73 GHz lands at 153 GHz on a 1 ps grid).
# nmax: every harmonic below three times the grid's rate. The guard alone
# cannot make a coarse grid safe: on 1 ps, the harmonics up to the 68th
# (what 0.1 ps solver steps could carry) leave out 82 % of 10-200 GHz,
# 36 GHz among them. On a 0.1 ps grid, 137 x 73 GHz is 10.001 THz, so
# every alias up to 30 THz falls within 3 GHz of the carrier or its
# second harmonic, which are left out anyway.
proc tone::near_harmonic {f fc guard dt {nmax ""}} {
    set fs [expr {1.0/$dt}]
    if {$nmax eq ""} { set nmax [expr {int(3.0*$fs/$fc)}] }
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
    lassign [hann [detrend $v]] y sw
    set df [expr {1.0/([llength $v]*$dt)}]
    set best {0 0.0}
    for {set k [expr {int(ceil($f1/$df))}]} {$k*$df <= $f2} {incr k} {
        set f [expr {$k*$df}]
        if {[near_harmonic $f $fc $guard $dt]} continue
        set a [expr {2*[dft $y [expr {2*acos(-1)*$f*$dt}]]/$sw}]
        if {$a > [lindex $best 1]} { set best [list $f $a] }
    }
    return $best
}

# tone::resample DATA DT
# The {t v} pairs DATA (a solver's own time points, rising) interpolated
# linearly onto the grid k*DT that lies inside them, as ngspice's
# `linearize` does on its transient's step.
proc tone::resample {data dt} {
    if {[llength $data] < 2} { error "tone::resample: [llength $data] points" }
    set tend [lindex $data end 0]
    set k [expr {int(ceil([lindex $data 0 0]/$dt - 1e-6))}]
    set out {}
    lassign [lindex $data 0] ta va
    foreach p [lrange $data 1 end] {
        lassign $p tb vb
        if {$tb < $ta} { error "tone::resample: time falls at $tb s" }
        while {$k*$dt <= $tb + 1e-6*$dt && $k*$dt <= $tend} {
            set t [expr {$k*$dt}]
            if {$tb > $ta} {
                set v [expr {$va + ($vb - $va)*($t - $ta)/($tb - $ta)}]
            } else {
                set v $vb
            }
            lappend out [list $t $v]
            incr k
        }
        set ta $tb
        set va $vb
    }
    return $out
}
