# Compression measurements
#
# Output power, mean currents, OP1dB, Psat and PAE from driven transients
# at one carrier (73 GHz in the benches). Tcl 8.6, no package: `source`
# this file. Everything lives in namespace compress.
#
# Waveforms: a dict of columns {name {values ...}} with a column "time" on
# a uniform grid, as ngspice writes after `linearize` with
#     set wr_singlescale
#     set wr_vecnames
#     wrdata FILE v(rfout) i(vvcc) ...
# (one header line naming the columns, "time" first). linearize puts the
# straight line through the solver's points on the grid of the tran's
# step; a window of whole carrier cycles that is also a whole number of
# grid steps (73 cycles of 73 GHz: 1 ns, 1000 steps of 1 ps) then takes a
# plain sum over its samples.
#
# Powers are in dBm, currents in A, P_DC in W. A sweep is a list of points
# {pin_dbm pout_dbm}, Pin the power available from the source.

namespace eval compress {}

# ---- Reading ----

# Read a wrdata file into a dict of columns; an error on a ragged line, a
# field that is not a finite number, a scale that is not time, or fewer
# than 16 rows.
proc compress::read {file} {
    set fd [open $file r]
    set text [::read $fd]
    close $fd
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} { error "compress::read: $file: the first column is not time" }
    set n [llength $names]
    for {set i 0} {$i < $n} {incr i} { set col($i) {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != $n} { error "compress::read: $file: line $row has [llength $f] fields, want $n" }
        set i 0
        foreach x $f {
            if {![string is double -strict $x] || [catch {expr {abs($x) < Inf}} ok] || !$ok} {
                error "compress::read: $file: line $row: not a finite number: $x"
            }
            lappend col($i) $x
            incr i
        }
    }
    if {$row < 17} { error "compress::read: $file: [expr {$row - 1}] rows" }
    set data {}
    set i 0
    foreach name $names { dict set data $name $col($i); incr i }
    return $data
}

# ---- The window ----

# The grid's first time and step of a uniform time column; an error if a
# step differs from the mean by more than 1 %.
proc compress::grid {t} {
    set n [llength $t]
    if {$n < 2} { error "compress::grid: $n samples" }
    set t0 [lindex $t 0]
    set dt [expr {([lindex $t end] - $t0)/($n - 1)}]
    if {$dt <= 0} { error "compress::grid: time does not increase" }
    set prev $t0
    foreach ti [lrange $t 1 end] {
        if {abs($ti - $prev - $dt) > 0.01*$dt} { error "compress::grid: step not uniform at $ti s" }
        set prev $ti
    }
    return [list $t0 $dt]
}

# compress::window T F T2 CYCLES
# The indices {k1 k2} of the samples t1 <= t < t2 of the window of CYCLES
# whole periods of f that ends at t2. The window must be a whole number
# of grid steps and t2 a grid point (each to a thousandth of a step), and
# it must lie inside the samples; otherwise an error.
proc compress::window {t f t2 cycles} {
    if {$cycles < 1 || $cycles != int($cycles)} { error "compress::window: $cycles is not a whole number of cycles" }
    lassign [grid $t] t0 dt
    set span [expr {$cycles/double($f)}]
    set n [expr {round($span/$dt)}]
    if {abs($n*$dt - $span) > 1e-3*$dt} {
        error [format "compress::window: %d cycles of %.6g Hz are not a whole number of %.4g s steps" $cycles $f $dt]
    }
    set k2 [expr {round(($t2 - $t0)/$dt)}]
    if {abs($t0 + $k2*$dt - $t2) > 1e-3*$dt} { error [format "compress::window: %.6g s is not on the grid" $t2] }
    set k1 [expr {$k2 - $n}]
    if {$k1 < 0 || $k2 > [llength $t] - 1} {
        error [format "compress::window: %.4g-%.4g s is outside the samples (%.4g-%.4g s)" \
                   [expr {$t2 - $span}] $t2 $t0 [lindex $t end]]
    }
    return [list $k1 [expr {$k2 - 1}]]
}

# ---- Measurements ----

# compress::phasor T V F T2 CYCLES
# The complex amplitude {re im} at f over the whole cycles ending at t2: a
# single Fourier bin, (2/N) times the sum of v exp(-j 2 pi f t) over the
# window's N samples, so that A sin(2 pi f t + phi) reads A. Over whole
# cycles and whole steps the mean and every harmonic of f drop out.
proc compress::phasor {t v f t2 cycles} {
    lassign [window $t $f $t2 $cycles] k1 k2
    set w [expr {2*acos(-1)*$f}]
    set re 0.0
    set im 0.0
    foreach tk [lrange $t $k1 $k2] vk [lrange $v $k1 $k2] {
        set re [expr {$re + $vk*cos($w*$tk)}]
        set im [expr {$im - $vk*sin($w*$tk)}]
    }
    set k [expr {2.0/($k2 - $k1 + 1)}]
    return [list [expr {$k*$re}] [expr {$k*$im}]]
}

# compress::pout_dbm T V F T2 CYCLES ?R?
# Power at f delivered into R (50 ohm) by the voltage v across it, in dBm.
proc compress::pout_dbm {t v f t2 cycles {r 50.0}} {
    lassign [phasor $t $v $f $t2 $cycles] re im
    set p [expr {($re*$re + $im*$im)/(2.0*$r)}]
    if {$p <= 0} { error "compress::pout_dbm: no power at $f Hz" }
    expr {10*log10($p/1e-3)}
}

# compress::mean T V F T2 CYCLES
# The mean of v over the same window.
proc compress::mean {t v f t2 cycles} {
    lassign [window $t $f $t2 $cycles] k1 k2
    expr {[tcl::mathop::+ {*}[lrange $v $k1 $k2]]/double($k2 - $k1 + 1)}
}

# compress::extremes T V F T2 CYCLES
# {least largest} of v over the same window, each refined by the parabola
# through the extreme sample and its neighbours: on a 1 ps grid the
# samples alone miss the crest of a 73 GHz sine by up to 2.6 %.
proc compress::extremes {t v f t2 cycles} {
    lassign [window $t $f $t2 $cycles] k1 k2
    set lo [lindex $v $k1]; set klo $k1
    set hi $lo; set khi $k1
    for {set k $k1} {$k <= $k2} {incr k} {
        set x [lindex $v $k]
        if {$x < $lo} { set lo $x; set klo $k }
        if {$x > $hi} { set hi $x; set khi $k }
    }
    list [crest $v $klo] [crest $v $khi]
}

# The extreme of the parabola through samples k-1, k, k+1 (sample k
# itself at either end of the data or where the three lie on a line).
proc compress::crest {v k} {
    if {$k < 1 || $k > [llength $v] - 2} { return [lindex $v $k] }
    set a [lindex $v [expr {$k - 1}]]
    set b [lindex $v $k]
    set c [lindex $v [expr {$k + 1}]]
    set d [expr {$a - 2.0*$b + $c}]
    if {$d == 0} { return $b }
    set p [expr {0.5*($a - $c)/$d}]
    if {abs($p) > 1} { return $b }
    expr {$b - 0.25*($a - $c)*$p}
}

# ---- Sweeps ----

# The peak voltage of a source of resistance r (50 ohm) whose available
# power is pin_dbm: P = Vs^2/(8 r).
proc compress::source_peak {pin_dbm {r 50.0}} {
    expr {sqrt(8.0*$r*1e-3*10**($pin_dbm/10.0))}
}

# Points sorted by Pin; an error on fewer than two or on a repeated Pin.
proc compress::sorted {points} {
    if {[llength $points] < 2} { error "compress: [llength $points] points" }
    set s [lsort -real -index 0 $points]
    set prev ""
    foreach p $s {
        if {[llength $p] < 2} { error "compress: point \"$p\" is not {pin pout}" }
        if {$prev ne "" && [lindex $p 0] == $prev} { error "compress: Pin [lindex $p 0] dBm twice" }
        set prev [lindex $p 0]
    }
    return $s
}

# compress::p1db POINTS GSS
# {op1db_dbm pin1db_dbm}: where the gain Pout - Pin first falls 1 dB below
# the small-signal gain gss (dB), interpolated between the two points
# around it linearly in the drive's power (mW), in which the compression
# grows about in proportion near its onset (points 3 dB apart on Rapp's
# limiter: 0.07 dB, against 0.3 dB linearly in dBm); OP1dB = Pin1dB +
# gss - 1. An error if the points do not bracket it: the first point
# already 1 dB down, or no point that far.
proc compress::p1db {points gss} {
    set s [sorted $points]
    set target [expr {$gss - 1.0}]
    lassign [lindex $s 0] pa oa
    set ga [expr {$oa - $pa}]
    if {$ga <= $target} {
        error [format "compress::p1db: the first point (Pin %.2f dBm) is already %.2f dB below the small-signal gain" $pa [expr {$gss - $ga}]]
    }
    foreach p [lrange $s 1 end] {
        lassign $p pb ob
        set gb [expr {$ob - $pb}]
        if {$gb <= $target} {
            set la [expr {10**($pa/10.0)}]
            set lb [expr {10**($pb/10.0)}]
            set pin [expr {10*log10($la + ($lb - $la)*($ga - $target)/($ga - $gb))}]
            return [list [expr {$pin + $target}] $pin]
        }
        lassign [list $pb $ob $gb] pa oa ga
    }
    error [format "compress::p1db: the gain is still %.2f dB below small signal at the last point (Pin %.2f dBm): 1 dB is not reached" [expr {$gss - $ga}] $pa]
}

# compress::at_drive POINTS PIN
# A quantity between sweep points {pin_dbm value} at pin_dbm, interpolated
# linearly in the drive's power (mW) as compress::p1db does; an error
# outside the points.
proc compress::at_drive {points pin} {
    set s [sorted $points]
    if {$pin < [lindex $s 0 0] || $pin > [lindex $s end 0]} {
        error [format "compress::at_drive: Pin %.3f dBm is outside the points" $pin]
    }
    set x [expr {10**($pin/10.0)}]
    foreach a [lrange $s 0 end-1] b [lrange $s 1 end] {
        lassign $a pa va
        lassign $b pb vb
        if {$pin <= $pb} {
            set la [expr {10**($pa/10.0)}]
            set lb [expr {10**($pb/10.0)}]
            return [expr {$va + ($vb - $va)*($x - $la)/($lb - $la)}]
        }
    }
}

# compress::psat POINTS ?SLOPE?
# The largest Pout of the sweep (dBm). The sweep must reach saturation:
# the largest Pout lies before the last point, or the last step's slope
# dPout/dPin is at most slope (0.1 dB/dB); otherwise an error.
proc compress::psat {points {slope 0.1}} {
    set s [sorted $points]
    set best -Inf
    set ibest -1
    set i 0
    foreach p $s {
        if {[lindex $p 1] > $best} { set best [lindex $p 1]; set ibest $i }
        incr i
    }
    if {$ibest == [llength $s] - 1} {
        lassign [lindex $s end-1] pa oa
        lassign [lindex $s end] pb ob
        set k [expr {($ob - $oa)/($pb - $pa)}]
        if {$k > $slope} {
            error [format "compress::psat: Pout still rises %.3f dB/dB at the last point (Pin %.2f dBm): not saturated" $k $pb]
        }
    }
    return $best
}

# compress::pae PIN POUT PDC
# Power-added efficiency in %: (Pout - Pin)/P_DC, Pin and Pout in dBm,
# P_DC in W (both rails at that drive).
proc compress::pae {pin pout pdc} {
    if {$pdc <= 0} { error "compress::pae: P_DC $pdc W" }
    expr {100.0*1e-3*(10**($pout/10.0) - 10**($pin/10.0))/$pdc}
}
