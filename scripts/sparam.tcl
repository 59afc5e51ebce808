# Two-port S-parameter measurements
#
# Two-port S-parameter measurements for the E-band PA benches.
# Tcl 8.6, no package: `source` this file. Everything lives in namespace sparam.
#
# Data: a list of records {f s11 s21 s12 s22}, f in Hz (strictly increasing),
# each S a complex number {re im}.
#
# The file form read here, and the one the benches must write, is ngspice's
# wrdata after .sp with both of these set:
#     set wr_singlescale
#     set wr_vecnames
#     wrdata FILE S_1_1 S_2_1 S_1_2 S_2_2
# which gives one header line and nine columns a line:
#     frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2
#     f  re(S11) im(S11)  re(S21) im(S21)  re(S12) im(S12)  re(S22) im(S22)
# (ngspice writes the complex frequency scale as its real part only.)
# Without wr_singlescale, wrdata repeats the scale before every vector
# (twelve columns, "f re im" four times); that form is refused here, as is
# any header other than the one above, so a bench that changes the order or
# the form fails loudly instead of being misread.

namespace eval sparam {
    variable HEADER {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2}
}

# ---- Complex arithmetic on {re im} ----

proc sparam::cadd {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}
proc sparam::csub {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}
proc sparam::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc sparam::conj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}
proc sparam::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# ---- Reading ----

# sparam::read FILE
# Reads the wrdata form described at the top of this file. Any departure is
# an error naming the file and line: a missing or different header, a line
# with other than nine fields, a field that is not a finite number, no data
# line at all, or a frequency not above the one before it.
proc sparam::read {file} {
    variable HEADER
    if {[catch {open $file r} fd]} {
        error "sparam::read: cannot open $file: $fd"
    }
    set text [::read $fd]
    close $fd

    set lines [split [string trimright $text] \n]
    if {[string trim $text] eq ""} {
        error "sparam::read: $file: empty file"
    }
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$head ne $HEADER} {
        error "sparam::read: $file line 1: header \"[join $head]\",\
               want \"[join $HEADER]\" (set wr_singlescale and wr_vecnames;\
               wrdata FILE S_1_1 S_2_1 S_1_2 S_2_2)"
    }

    set data {}
    set fprev {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            error "sparam::read: $file line $n: [llength $fields] fields, want 9"
        }
        set vals {}
        foreach x $fields {
            set v [sparam::number $x]
            if {$v eq ""} {
                error "sparam::read: $file line $n: \"$x\" is not a finite number"
            }
            lappend vals $v
        }
        lassign $vals f r11 i11 r21 i21 r12 i12 r22 i22
        if {$fprev ne "" && $f <= $fprev} {
            error "sparam::read: $file line $n: frequency $f not above $fprev"
        }
        set fprev $f
        lappend data [list $f [list $r11 $i11] [list $r21 $i21] \
                              [list $r12 $i12] [list $r22 $i22]]
    }
    if {[llength $data] == 0} {
        error "sparam::read: $file: header but no data"
    }
    return $data
}

# A decimal number as ngspice prints it (1.00000000e+09) read as a double,
# or "" if the field is anything else: hex, NaN, Inf, an overflow, text.
# scan, not expr: expr would read a leading 0 as octal.
proc sparam::number {x} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]} {
        return ""
    }
    scan $x %g v
    if {!($v == $v) || abs($v) > 1.7976931348623157e308} {
        return ""
    }
    return $v
}

# ---- Gain ----

# |S21| in dB at one record.
proc sparam::s21_db {rec} {
    set m [cabs [lindex $rec 2]]
    if {$m <= 0} {
        error "sparam::s21_db: |S21| = 0 at f = [lindex $rec 0] Hz"
    }
    expr {20.0 * log10($m)}
}

# sparam::gain_db DATA F
# |S21| in dB at F: the dB values at the two points around F, interpolated
# linearly in f:  G(F) = G1 + (G2 - G1) * (F - f1) / (f2 - f1).
# F outside [f_first, f_last] is an error.
proc sparam::gain_db {data f} {
    if {[llength $data] == 0} {
        error "sparam::gain_db: no data"
    }
    set f [expr {double($f)}]
    set f_first [lindex $data 0 0]
    set f_last  [lindex $data end 0]
    if {$f < $f_first || $f > $f_last} {
        error "sparam::gain_db: $f Hz is outside the data ($f_first to $f_last Hz)"
    }
    set prev [lindex $data 0]
    foreach rec $data {
        set f2 [lindex $rec 0]
        if {$f2 == $f} {
            return [s21_db $rec]
        }
        if {$f2 > $f} {
            set f1 [lindex $prev 0]
            set g1 [s21_db $prev]
            set g2 [s21_db $rec]
            return [expr {$g1 + ($g2 - $g1) * ($f - $f1) / ($f2 - $f1)}]
        }
        set prev $rec
    }
}

# The records with f1 <= f <= f2; an error if there are fewer than minpoints.
proc sparam::band {data f1 f2 minpoints who} {
    if {$f1 > $f2} {
        error "$who: band $f1 to $f2 Hz is reversed"
    }
    set in {}
    foreach rec $data {
        set f [lindex $rec 0]
        if {$f >= $f1 && $f <= $f2} {
            lappend in $rec
        }
    }
    if {[llength $in] < $minpoints} {
        error "$who: [llength $in] points from $f1 to $f2 Hz, want at least $minpoints"
    }
    return $in
}

# sparam::flat_db DATA F1 F2 ?MINPOINTS?
# Flatness: max - min of |S21| in dB over the points with F1 <= f <= F2.
proc sparam::flat_db {data f1 f2 {minpoints 51}} {
    set g {}
    foreach rec [band $data $f1 $f2 $minpoints sparam::flat_db] {
        lappend g [s21_db $rec]
    }
    expr {[tcl::mathfunc::max {*}$g] - [tcl::mathfunc::min {*}$g]}
}

# ---- Stability ----

# Edwards-Sinsky stability factor of one point:
#   Delta = S11*S22 - S12*S21
#   mu    = (1 - |S11|^2) / (|S22 - Delta*conj(S11)| + |S12*S21|)
# mu > 1: unconditionally stable; mu is the distance from the centre of the
# Smith chart to the nearest unstable output load. A zero denominator
# (unilateral and matched) gives Inf when the numerator is positive.
proc sparam::mu_of {s11 s21 s12 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set num   [expr {1.0 - [cabs $s11]**2}]
    set den   [expr {[cabs [csub $s22 [cmul $delta [conj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$den == 0.0} {
        if {$num > 0} { return Inf }
        error "sparam::mu_of: mu undefined (0/0 or negative over 0)"
    }
    expr {$num / $den}
}

# sparam::mu DATA: a list of {f mu}, one pair a record.
proc sparam::mu {data} {
    set out {}
    foreach rec $data {
        lassign $rec f s11 s21 s12 s22
        lappend out [list $f [mu_of $s11 $s21 $s12 $s22]]
    }
    return $out
}

# sparam::mu_min DATA F1 F2 ?MINPOINTS?: the least mu over F1 <= f <= F2.
proc sparam::mu_min {data f1 f2 {minpoints 400}} {
    set m {}
    foreach pair [mu [band $data $f1 $f2 $minpoints sparam::mu_min]] {
        lappend m [lindex $pair 1]
    }
    tcl::mathfunc::min {*}$m
}

# sparam::mu_local_min DATA F1 F2 ?MINPOINTS?
# The least local minimum of mu over F1 <= f <= F2: a point whose mu is
# below both neighbours (a flat bottom counts once). Where mu falls
# monotonically towards a band edge, that edge is no local minimum: at the
# low edge mu reads 1/|S22| whatever the design does. An error if mu has no
# local minimum in the band.
proc sparam::mu_local_min {data f1 f2 {minpoints 400}} {
    set m {}
    foreach pair [mu [band $data $f1 $f2 $minpoints sparam::mu_local_min]] {
        lappend m [lindex $pair 1]
    }
    set least {}
    set n [llength $m]
    for {set i 1} {$i < $n - 1} {incr i} {
        set v [lindex $m $i]
        # step over a flat bottom to the next differing value
        set j $i
        while {$j < $n - 1 && [lindex $m [expr {$j + 1}]] == $v} { incr j }
        if {$j >= $n - 1} break
        if {[lindex $m [expr {$i - 1}]] > $v && [lindex $m [expr {$j + 1}]] > $v} {
            if {$least eq {} || $v < $least} { set least $v }
        }
        set i $j
    }
    if {$least eq {}} {
        error "sparam::mu_local_min: mu has no local minimum from $f1 to $f2 Hz"
    }
    return $least
}
