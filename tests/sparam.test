# S-parameter measurement cases
#
# Tcltest cases for scripts/sparam.tcl and scripts/sp_figures.tcl,
# on two-ports whose answers are known in closed form.
#   tclsh tests/sparam.test        (this file alone)
#   tclsh tests/all.tcl            (every *.test in tests/)
# The ngspice case runs ngspice on tests/cases/atten.sp; without ngspice it
# fails, it does not skip.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sparam.tcl]

# Scratch folder for the files the cases write; removed at the end.
set tmproot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmproot sparam_test_[pid]]
file mkdir $tmp

# ---- Helpers ----

# Write records {f s11 s21 s12 s22} in the wrdata form sparam::read takes.
proc write_sp {name recs} {
    set path [file join $::tmp $name]
    set fd [open $path w]
    puts $fd " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"
    foreach r $recs {
        set line {}
        foreach x [concat {*}$r] { append line [format " %.17g" $x] }
        puts $fd $line
    }
    close $fd
    return $path
}

# Write raw text (for malformed files).
proc write_raw {name text} {
    set path [file join $::tmp $name]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# Records from f1 to f2 (Hz, integers) in steps of df; body gives the list
# {s11 s21 s12 s22} for the frequency in variable f.
proc sweep {f1 f2 df body} {
    set recs {}
    for {set f $f1} {$f <= $f2} {incr f $df} {
        lappend recs [list $f {*}[apply [list f $body] $f]]
    }
    return $recs
}

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

set pi [expr {acos(-1.0)}]

# ---- 1. Ideal attenuator: S21 = S12 = a = 10^(-6/20), S11 = S22 = 0 ----
# Delta = -a^2, S22 - Delta*conj(S11) = 0, so mu = 1/|S12*S21| = 1/a^2 = 10^0.6.
set a [expr {10**(-6/20.0)}]
set atten [sweep 1000000000 200000000000 100000000 \
    [list return [list {0 0} [list $a 0] [list $a 0] {0 0}]]]
set atten_data [sparam::read [write_sp atten.txt $atten]]

test sparam-1.1 {attenuator: gain -6 dB at 73 GHz} -body {
    near [sparam::gain_db $atten_data 73e9] -6.0 1e-12
} -result 1

test sparam-1.2 {attenuator: flatness 0 over 71-76 GHz} -body {
    sparam::flat_db $atten_data 71e9 76e9
} -result 0.0

test sparam-1.3 {attenuator: mu = 1/|S12 S21| = 10^0.6 everywhere} -body {
    list [near [sparam::mu_min $atten_data 1e9 200e9] [expr {10**0.6}] 1e-12] \
         [near [lindex [sparam::mu $atten_data] end 1] [expr {10**0.6}] 1e-12]
} -result {1 1}

test sparam-1.4 {0.1 GHz steps put exactly 51 points in 71-76 GHz, ends included} -body {
    set b [sparam::band $atten_data 71e9 76e9 51 test]
    list [llength $b] [lindex $b 0 0] [lindex $b end 0]
} -result {51 71000000000.0 76000000000.0}

# ---- 2. Lossless matched line: S21 = S12 = exp(-j*beta*l), S11 = S22 = 0 ----
# |S12*S21| = 1 and the first term is 0, so mu = 1 exactly at every f.
set tau 13.7e-12 ;# electrical length beta*l = 2*pi*f*tau
set line [sweep 1000000000 200000000000 100000000 {
    set th [expr {2*$::pi*$f*$::tau}]
    set t [list [expr {cos($th)}] [expr {-sin($th)}]]
    list {0 0} $t $t {0 0}
}]
set line_data [sparam::read [write_sp line.txt $line]]

test sparam-2.1 {lossless line: mu = 1 at every point} -body {
    set worst 0.0
    foreach p [sparam::mu $line_data] {
        set worst [expr {max($worst, abs([lindex $p 1] - 1.0))}]
    }
    expr {$worst < 1e-12}
} -result 1

test sparam-2.2 {lossless line: 0 dB and flat} -body {
    list [near [sparam::gain_db $line_data 73e9] 0.0 1e-12] \
         [expr {[sparam::flat_db $line_data 71e9 76e9] < 1e-12}]
} -result {1 1}

# ---- 3. Two-ports whose mu is worked out by hand ----
# (a) S11 = S22 = 0.5, S21 = 2, S12 = 0.1 (all real):
#     Delta = 0.25 - 0.2 = 0.05; S22 - Delta*S11 = 0.5 - 0.025 = 0.475;
#     |S12 S21| = 0.2; mu = (1 - 0.25) / (0.475 + 0.2) = 0.75/0.675 = 10/9 > 1.
# (b) S11 = S22 = 0.5, S21 = 4, S12 = 0.2:
#     Delta = 0.25 - 0.8 = -0.55; S22 - Delta*S11 = 0.5 + 0.275 = 0.775;
#     |S12 S21| = 0.8; mu = 0.75 / (0.775 + 0.8) = 0.75/1.575 = 10/21 < 1.
# (c) S11 = 0.5j, S22 = 0.5, S21 = 2, S12 = 0.1 (the conjugate matters):
#     Delta = 0.25j - 0.2; Delta*conj(S11) = (-0.2 + 0.25j)(-0.5j) = 0.125 + 0.1j;
#     S22 - that = 0.375 - 0.1j, |.| = sqrt(0.150625) = 0.38810437;
#     mu = 0.75 / (0.38810437 + 0.2) = 1.27528385. Without the conjugate
#     it would be 0.75 / (|0.625 + 0.1j| + 0.2) = 0.9004.

test sparam-3.1 {hand-worked mu above 1: 10/9} -body {
    near [sparam::mu_of {0.5 0} {2 0} {0.1 0} {0.5 0}] [expr {10/9.0}] 1e-14
} -result 1

test sparam-3.2 {hand-worked mu below 1: 10/21} -body {
    near [sparam::mu_of {0.5 0} {4 0} {0.2 0} {0.5 0}] [expr {10/21.0}] 1e-14
} -result 1

test sparam-3.3 {hand-worked mu with complex S11: 1.27528385} -body {
    near [sparam::mu_of {0 0.5} {2 0} {0.1 0} {0.5 0}] 1.2752838468237329 1e-12
} -result 1

test sparam-3.4 {mu_min finds the unstable point among stable ones} -body {
    set recs [sweep 1000000000 200000000000 100000000 {
        if {$f == 150000000000} {
            return {{0.5 0} {4 0} {0.2 0} {0.5 0}}
        }
        return {{0.5 0} {2 0} {0.1 0} {0.5 0}}
    }]
    set d [sparam::read [write_sp mixed.txt $recs]]
    list [near [sparam::mu_min $d 1e9 200e9] [expr {10/21.0}] 1e-14] \
         [near [sparam::mu_min $d 1e9 149.9e9 10] [expr {10/9.0}] 1e-14]
} -result {1 1}

# ---- 3b. Local minima of mu: an attenuator with mu(f) = 1/a(f)^2 ----
# mu(f) = 1.5 - 0.6 exp(-f/5) - 0.4 exp(-((f-30)/3)^2) - 0.2 exp(-((f-120)/5)^2),
# f in GHz: it falls to 1.0088 at the 1 GHz edge (no local minimum there),
# and dips to 1.098513 near 30 GHz and to 1.3 at 120 GHz (0.1 GHz grid).
proc mu_shape {f} {
    set g [expr {$f/1e9}]
    expr {1.5 - 0.6*exp(-$g/5.0) - 0.4*exp(-pow(($g-30)/3.0, 2)) - 0.2*exp(-pow(($g-120)/5.0, 2))}
}
set dips [sweep 1000000000 200000000000 100000000 {
    set a [expr {1.0/sqrt([mu_shape $f])}]
    return [list {0 0} [list $a 0] [list $a 0] {0 0}]
}]
set dips_data [sparam::read [write_sp dips.txt $dips]]

test sparam-3.5 {mu_local_min: the 30 GHz dip, not the falling 1 GHz edge} -body {
    list [near [sparam::mu_local_min $dips_data 2e9 200e9] 1.098512748694 1e-9] \
         [near [sparam::mu_min $dips_data 1e9 200e9] 1.008761548153211 1e-9]
} -result {1 1}

test sparam-3.6 {mu_local_min above the 30 GHz dip finds the 120 GHz one} -body {
    near [sparam::mu_local_min $dips_data 40e9 200e9] 1.3 1e-9
} -result 1

test sparam-3.7 {mu_local_min: a flat bottom counts once} -body {
    set recs {}
    foreach {f m} {2e9 1.5 3e9 1.2 4e9 1.1 5e9 1.1 6e9 1.1 7e9 1.3} {
        set amp [expr {1.0/sqrt($m)}]
        lappend recs [list $f {0 0} [list $amp 0] [list $amp 0] {0 0}]
    }
    near [sparam::mu_local_min [sparam::read [write_sp flat.txt $recs]] 2e9 7e9 6] 1.1 1e-12
} -result 1

test sparam-3.8 {mu_local_min: monotonic mu has none, and says so} -body {
    sparam::mu_local_min $atten_data 2e9 200e9
} -returnCodes error -match glob -result {*no local minimum*}

# ---- 4. Interpolation: |S21| = 1 (0 dB) at 70 GHz, 10 (20 dB) at 80 GHz ----
set interp_data [sparam::read [write_sp interp.txt {
    {70e9 {0 0} {1 0} {0.01 0} {0 0}}
    {80e9 {0 0} {0 10} {0.01 0} {0 0}}
}]]

test sparam-4.1 {gain interpolated linearly in dB between the two points} -body {
    lmap f {70e9 73e9 75e9 80e9} {
        format %.12f [sparam::gain_db $interp_data $f]
    }
} -result {0.000000000000 6.000000000000 10.000000000000 20.000000000000}

test sparam-4.2 {gain below the data is an error} -body {
    sparam::gain_db $interp_data 69.9e9
} -returnCodes error -match glob -result {*outside the data*}

test sparam-4.3 {gain above the data is an error} -body {
    sparam::gain_db $interp_data 80.1e9
} -returnCodes error -match glob -result {*outside the data*}

# ---- 5. Malformed input: a clear error, never a silent skip ----
set HDR " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n"
set ROW " 1e9 0 0 0.5 0 0.5 0 0 0\n"

test sparam-5.1 {non-numeric field} -body {
    sparam::read [write_raw bad1.txt "$HDR$ROW 2e9 0 0 0.5 abc 0.5 0 0 0\n"]
} -returnCodes error -match glob -result {*line 3: "abc" is not a finite number}

test sparam-5.2 {hexadecimal and NaN are not numbers here} -body {
    list [catch {sparam::read [write_raw bad2.txt "$HDR 0x10 0 0 0.5 0 0.5 0 0 0\n"]} m1] $m1 \
         [catch {sparam::read [write_raw bad3.txt "$HDR 1e9 NaN 0 0.5 0 0.5 0 0 0\n"]} m2] $m2
} -match glob -result {1 {*"0x10" is not a finite number} 1 {*"NaN" is not a finite number}}

test sparam-5.3 {wrong column count} -body {
    sparam::read [write_raw bad4.txt "$HDR$ROW 2e9 0 0 0.5 0 0.5 0 0\n"]
} -returnCodes error -match glob -result {*line 3: 8 fields, want 9}

test sparam-5.4 {empty file} -body {
    sparam::read [write_raw empty.txt ""]
} -returnCodes error -match glob -result {*empty file}

test sparam-5.5 {whitespace only is empty} -body {
    sparam::read [write_raw blank.txt "  \n\n"]
} -returnCodes error -match glob -result {*empty file}

test sparam-5.6 {header without data} -body {
    sparam::read [write_raw hdronly.txt $HDR]
} -returnCodes error -match glob -result {*header but no data}

test sparam-5.7 {frequencies not strictly increasing: equal} -body {
    sparam::read [write_raw eq.txt "$HDR$ROW$ROW"]
} -returnCodes error -match glob -result {*line 3: frequency * not above *}

test sparam-5.8 {frequencies not strictly increasing: falling} -body {
    sparam::read [write_raw fall.txt "$HDR 2e9 0 0 0.5 0 0.5 0 0 0\n$ROW"]
} -returnCodes error -match glob -result {*line 3: frequency * not above *}

test sparam-5.9 {no header line} -body {
    sparam::read [write_raw nohdr.txt "$ROW"]
} -returnCodes error -match glob -result {*line 1: header*want "frequency S_1_1*}

test sparam-5.10 {the form without wr_singlescale (scale before every vector) is refused} -body {
    sparam::read [write_raw twelve.txt \
        " frequency S_1_1 S_1_1 frequency S_2_1 S_2_1 frequency S_1_2 S_1_2 frequency S_2_2 S_2_2\n"]
} -returnCodes error -match glob -result {*line 1: header*wr_singlescale*}

test sparam-5.11 {vectors in another order are refused} -body {
    sparam::read [write_raw order.txt \
        " frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2 S_2_2\n$ROW"]
} -returnCodes error -match glob -result {*line 1: header*}

test sparam-5.12 {a blank line inside the data} -body {
    sparam::read [write_raw gap.txt "$HDR$ROW\n 2e9 0 0 0.5 0 0.5 0 0 0\n"]
} -returnCodes error -match glob -result {*line 3: 0 fields, want 9}

test sparam-5.13 {missing file} -body {
    sparam::read [file join $tmp no_such_file.txt]
} -returnCodes error -match glob -result {sparam::read: cannot open *}

test sparam-5.14 {a leading zero is decimal, not octal} -body {
    lindex [sparam::read [write_raw octal.txt "$HDR 010 0 0 0.5 0 0.5 0 0 0\n"]] 0 0
} -result 10.0

# ---- 6. Too few points in the band ----
set coarse [sparam::read [write_sp coarse.txt [sweep 1000000000 200000000000 1000000000 \
    [list return [list {0 0} [list $a 0] [list $a 0] {0 0}]]]]]

test sparam-6.1 {flatness with fewer than 51 points in the band} -body {
    sparam::flat_db $coarse 71e9 76e9
} -returnCodes error -match glob -result {sparam::flat_db: 6 points from * to * Hz, want at least 51}

test sparam-6.2 {mu_min with fewer than 400 points} -body {
    sparam::mu_min $coarse 1e9 200e9
} -returnCodes error -match glob -result {sparam::mu_min: 200 points from * to * Hz, want at least 400}

test sparam-6.3 {one point short of 51 fails, 51 passes} -body {
    list [catch {sparam::flat_db $atten_data 71e9 75.9e9} m] $m \
         [sparam::flat_db $atten_data 71e9 76e9 51]
} -match glob -result {1 {*50 points*want at least 51} 0.0}

test sparam-6.4 {MINPOINTS given explicitly} -body {
    near [sparam::mu_min $coarse 1e9 200e9 200] [expr {10**0.6}] 1e-12
} -result 1

test sparam-6.5 {a reversed band is an error} -body {
    sparam::flat_db $atten_data 76e9 71e9
} -returnCodes error -match glob -result {*reversed}

# ---- 7. A file written by ngspice itself, and the figures script ----
# tests/cases/atten.sp: a 6.02 dB T pad (K = 2) between 50 ohm ports,
# S21 = S12 = 0.5, S11 = S22 = 0: gain 20*log10(0.5) = -6.0206 dB, flat 0,
# mu = 1/0.25 = 4. ngspice is run in the scratch folder with one thread.

test sparam-7.1 {S-parameters written by ngspice from an ideal attenuator} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH: this case cannot run"
    }
    set dir [file join $tmp ngspice]
    file mkdir $dir
    file copy -force [file join $here cases atten.sp] $dir
    set fd [open [file join $dir .spiceinit] w]
    puts $fd "set num_threads=1"
    close $fd
    set old [pwd]
    cd $dir
    try {
        exec ngspice -b atten.sp >& ngspice.log
    } finally {
        cd $old
    }
    set d [sparam::read [file join $dir atten_s.txt]]
    list [llength $d] \
         [near [sparam::gain_db $d 73e9] [expr {20*log10(0.5)}] 1e-6] \
         [expr {[sparam::flat_db $d 71e9 76e9] < 1e-9}] \
         [near [sparam::mu_min $d 1e9 200e9] 4.0 1e-6]
} -result {1991 1 1 1}

test sparam-7.2 {sp_figures.tcl prints the three figures from the ngspice file} -body {
    exec [info nameofexecutable] [file join $here .. scripts sp_figures.tcl] \
        [file join $tmp ngspice atten_s.txt]
} -result "gain73_db = -6.0206\nflat_db = 0.0000\nmu_min = 4.000000"

test sparam-7.3 {sp_figures.tcl exits non-zero with a message on a malformed file} -body {
    list [catch {exec [info nameofexecutable] [file join $here .. scripts sp_figures.tcl] \
                     [write_raw bad5.txt "$HDR$ROW 2e9 0 0 0.5 x 0.5 0 0 0\n"]} m] $m
} -match glob -result {1 {sp_figures: sparam::read: *line 3: "x" is not a finite number}}

test sparam-7.4 {sp_figures.tcl exits non-zero with too few points in 71-76 GHz} -body {
    list [catch {exec [info nameofexecutable] [file join $here .. scripts sp_figures.tcl] \
                     [file join $tmp coarse.txt]} m] $m
} -match glob -result {1 {sp_figures: sparam::flat_db: 6 points *want at least 51}}

test sparam-7.5 {sp_figures.tcl exits non-zero when 73 GHz is outside the data} -body {
    set low [write_sp low.txt [sweep 1000000000 50000000000 100000000 \
        [list return [list {0 0} [list $a 0] [list $a 0] {0 0}]]]]
    list [catch {exec [info nameofexecutable] [file join $here .. scripts sp_figures.tcl] $low} m] $m
} -match glob -result {1 {sp_figures: sparam::gain_db: * Hz is outside the data*}}

file delete -force $tmp
cleanupTests
