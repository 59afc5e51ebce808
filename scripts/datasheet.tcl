# Datasheet assembly
#
# Writes doc/datasheet.md and its plots doc/plots/ds_*.png from:
#   - a sign-off run of signoff/eband_pa.toml (its table, the sp bench's
#     S-parameters and the model bench's sweeps at every corner, the agree
#     bench's transistor points at tt),
#   - the recorded compression sweeps doc/compress_CORNER.csv (make compress),
#     and the transistors' OP1dB at slow_hot, set below with its run,
#   - the bias-loop model's 1000 seeds at each corner from the same run
#     (bench cal_model, fitted there),
#   - a calibration waveform, run here at tt (one cold start, about 2 min).
#
#   tclsh scripts/datasheet.tcl RUN NAME
# RUN is the run folder (build/signoff/eband_pa), NAME the run's name as the
# datasheet gives it. Plots are drawn by gnuplot (pngcairo). A missing
# input, an unread line or a failed plot stops the script with exit 1.

set root [pwd]
lassign $argv run name
if {$run eq "" || $name eq ""} { puts stderr "usage: tclsh scripts/datasheet.tcl RUN NAME"; exit 2 }
set spec [file join $run spec]
set corners {tt slow_cold slow_hot fast_cold fast_hot}
set plots [file join $root doc plots]
set work [file join $root build datasheet]
file mkdir $plots $work

# ---- Reading ----

# Read a file or stop
proc slurp {path} {
    if {![file isfile $path]} { error "datasheet: missing $path" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# Rows of numbers from a whitespace table, with NSKIP header lines
proc numbers {path ncol {nskip 0}} {
    set rows {}
    foreach line [lrange [split [string trim [slurp $path]] \n] $nskip end] {
        if {$line eq "end"} break
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != $ncol} { error "datasheet: $path: unread line: $line" }
        foreach v $f { if {![string is double -strict $v]} { error "datasheet: $path: not a number: $v" } }
        lappend rows $f
    }
    if {[llength $rows] < 2} { error "datasheet: $path holds fewer than 2 rows" }
    return $rows
}

# Rows of a CSV with a header naming COLS, as lists in that order
proc csv_cols {path cols} {
    set lines [split [string trim [slurp $path]] \n]
    while {[string match #* [lindex $lines 0]]} { set lines [lrange $lines 1 end] }
    set head [split [lindex $lines 0] ,]
    set idx {}
    foreach c $cols {
        set i [lsearch -exact $head $c]
        if {$i < 0} { error "datasheet: $path has no column $c" }
        lappend idx $i
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        if {[llength $f] != [llength $head]} { error "datasheet: $path: unread line: $line" }
        set r {}
        foreach i $idx { lappend r [lindex $f $i] }
        lappend rows $r
    }
    return $rows
}

# Write rows to a data file for gnuplot
proc data {file rows} {
    set f [open $file w]
    foreach r $rows { puts $f [join $r " "] }
    close $f
    return $file
}

# Draw one plot: gnuplot commands after the terminal and output lines
proc plot {png body} {
    global plots work
    set out [file join $plots $png]
    set gp [file join $work [file rootname $png].gp]
    set f [open $gp w]
    puts $f "set terminal pngcairo noenhanced size 640,420 font 'sans,10'\nset output '$out'\nset grid\nset key outside right top\n$body"
    close $f
    exec gnuplot $gp 2>@1
    if {![file size $out]} { error "datasheet: gnuplot wrote no $out" }
    return $out
}

# ---- S-parameters at the corners (sp bench, extracted core) ----
set spcmd {}
foreach c $corners {
    set rows {}
    foreach r [numbers [file join $spec sp $c sp.txt] 9 1] {
        lassign $r f s11r s11i s21r s21i s12r s12i s22r s22i
        set db {{re im} {expr {10*log10($re*$re + $im*$im + 1e-30)}}}
        lappend rows [list [expr {$f/1e9}] [apply $db $s11r $s11i] [apply $db $s21r $s21i] [apply $db $s22r $s22i]]
    }
    set d [data [file join $work sp_$c.dat] $rows]
    lappend spcmd "'$d' u 1:3 w l lw 2 t 'S21 $c'"
    # match at tt only, to keep the plot readable
    if {$c eq "tt"} { set fields "'$d' u 1:2 w l dt 2 t 'S11 $c', '$d' u 1:4 w l dt 3 t 'S22 $c'" }
}
plot ds_sparams.png "set xlabel 'GHz'\nset ylabel 'dB'\nset xrange \[50:100\]\nset yrange \[-30:20\]\nset object 1 rect from 71,-30 to 76,20 fc rgb '#eeeeee' behind\nplot [join $spcmd ,], $fields"

# ---- The model's sweeps; the transistors' points ----
# model_sweep.txt: pin_dbm pout_dbm phase_deg i0_a ib_a pdc_w pout_win_dbm vb_v dtemp_k
set ampm {}
set gain {}
foreach c $corners {
    set rows {}
    set rows0 [numbers [file join $spec model $c model_sweep.txt] 9]
    lassign [lindex $rows0 0] p0 o0 ph0
    foreach r $rows0 {
        lassign $r pin pout ph i0 ib pdc
        set pae [expr {100.0*(pow(10, ($pout-30)/10.0) - pow(10, ($pin-30)/10.0))/$pdc}]
        lappend rows [list $pin $pout [expr {$pout - $pin}] $pae [expr {$ph - $ph0}] [expr {1e3*$pdc}]]
    }
    set d [data [file join $work model_$c.dat] $rows]
    lappend ampm "'$d' u 1:5 w l lw 2 t '$c'"
    lappend gain "'$d' u 1:3 w l lw 2 t '$c'"
    set model($c) $d
}

# the agree bench's record lines at tt: "* NAME: Pin P dBm, Pout Q dBm, ..., PAE R %"
set tr {}
set log [file join $spec agree tt command.log]
foreach line [split [slurp $log] \n] {
    if {[regexp {^\* (ss|p\d+): Pin +(\S+) dBm, Pout +(\S+) dBm, gain +(\S+) dB,.* PAE +(\S+) %} $line -> n pin pout g pae]} {
        lappend tr [list $pin $pout $g $pae]
    }
}
if {![llength $tr]} { error "datasheet: $log holds no transistor points" }
set trd [data [file join $work agree_tt.dat] [lsort -real -index 0 $tr]]
set compress {}
foreach c $corners {
    set d [data [file join $work compress_$c.dat] [csv_cols [file join $root doc compress_$c.csv] {pin_dbm pout_dbm gain_db pae_pct}]]
    lappend compress $c $d
}
set pts [list "'$trd' u 1:2 w p pt 7 ps 1.2 lc rgb 'black' t 'Pout, transient tt'" "'$trd' u 1:4 axes x1y2 w p pt 5 ps 1.2 lc rgb 'black' t 'PAE, transient tt'"]
foreach {c d} $compress { lappend pts "'$d' u 1:2 w p pt 6 t 'Pout, compress $c'" }
plot ds_compression.png "set xlabel 'Pin available, dBm'\nset ylabel 'Pout, dBm'\nset y2label 'PAE, %'\nset y2range \[0:30\]\nset y2tics\nset ytics nomirror\nplot '$model(tt)' u 1:2 w l lw 2 t 'Pout, model tt', '$model(slow_hot)' u 1:2 w l lw 2 t 'Pout, model slow_hot', '$model(tt)' u 1:4 axes x1y2 w l dt 2 lw 2 t 'PAE, model tt', [join $pts ,]"
plot ds_gain.png "set xlabel 'Pin available, dBm'\nset ylabel 'Gain, dB'\nplot [join $gain ,]"
plot ds_ampm.png "set xlabel 'Pin available, dBm'\nset ylabel 'Phase of S21 less small signal, deg'\nplot [join $ampm ,]"

# ---- The bias-loop model's seeds: Iq error before and after calibration ----
set hist {}
foreach c {tt fast_cold} {
    set rows [csv_cols [file join $spec cal_model $c cal_seeds_fit.csv] {iq_before_pct iq_after_pct cal_err}]
    foreach k {0 1} {
        array unset bin
        foreach r $rows {
            # a die in CAL_ERR stays off: it has no Iq after calibration
            if {$k == 1 && [lindex $r 2]} continue
            set b [expr {0.5*round([lindex $r $k]/0.5)}]
            if {![info exists bin($b)]} { set bin($b) 0 }
            incr bin($b)
        }
        set h {}
        foreach b [lsort -real [array names bin]] { lappend h [list $b $bin($b)] }
        set d [data [file join $work hist_${c}_$k.dat] $h]
        lappend hist "'$d' u 1:2 w steps lw 2 t '$c, [lindex {before after} $k]'"
    }
    set nseeds($c) [llength $rows]
}
plot ds_iq_hist.png "set xlabel 'Iq error, %'\nset ylabel 'seeds a 0.5 % bin'\nset xrange \[-30:30\]\nplot [join $hist ,]"

# ---- A calibration waveform at tt: the cal bench's deck with its waveform kept ----
set calrun [file join $work cal]
file delete -force $calrun
exec signoff sim [file join $root signoff eband_pa.toml] cal --corner tt --samples 0 -j 1 --out $calrun 2>@1
set deck [file join $calrun spec cal tt run.sp]
set text [slurp $deck]
set wave [file join $work cal_wave.txt]
if {![regsub {(\nlet irep = [^\n]*\n)} $text "\\1set wr_singlescale\nlet code = (v(xdut.d4) gt vhalf)*16 + (v(xdut.d3) gt vhalf)*8 + (v(xdut.d2) gt vhalf)*4 + (v(xdut.d1) gt vhalf)*2 + (v(xdut.d0) gt vhalf)\nwrdata $wave iq code v(done)\n" text]} {
    error "datasheet: the cal deck has no 'let irep' line"
}
# run beside the kit's .spiceinit, which loads its compiled device models,
# and beside the logic pa_cal.vvp, which the deck opens by that name
set f [open [file join $work cal_wave.sp] w]; puts -nonewline $f $text; close $f
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
file copy -force [file join $calrun spec cal tt pa_cal.vvp] $work
set env(PDK) ihp-sg13g2
set here [pwd]
cd $work
set rc [catch {exec ngspice -b cal_wave.sp > cal_wave.log 2>@1} err]
cd $here
if {$rc} { error "datasheet: the calibration waveform's run failed: see [file join $work cal_wave.log]" }
# refuse a waveform without its logic (see bench::logic_ran)
if {![regexp -line {^\s*logic_reset\s*=\s*1(\.0*)?(e\+0+)?\s*$} [slurp [file join $work cal_wave.log]]]} {
    error "datasheet: the calibration waveform ran without its logic: see [file join $work cal_wave.log]"
}
set rows {}
set n 0
foreach r [numbers $wave 4] {
    if {[incr n] % 20} continue
    lassign $r t iq code done
    lappend rows [list [expr {$t*1e9}] [expr {$iq*1e3}] $code $done]
}
set d [data [file join $work cal_wave.dat] $rows]
plot ds_cal.png "set xlabel 'time, ns'\nset ylabel 'Iq, mA'\nset y2label 'CODE'\nset y2range \[0:32\]\nset y2tics\nset ytics nomirror\nplot '$d' u 1:2 w l lw 2 t 'Iq (VCCPA)', '$d' u 1:3 axes x1y2 w steps lw 2 t 'CODE', '$d' u 1:(\$4*25) w l dt 2 t 'DONE (25 = high)'"

# ---- The transistors' OP1dB at slow_hot, recorded outside the sign-off ----

# The extracted amplifier's own OP1dB at slow_hot and the run that made it:
# the sign-off's OP1dB row judges the model, and no bench of it runs the
# transistors' sweep at slow_hot (signoff/pending: op1db_slow_hot_transistors)
set op1db_tr 3.74
set op1db_run "bench `agree` at slow_hot on these networks, run of 2026-12-23 23:22; the model reads 5.88 dBm there"
set op1db_note [format "On the extracted transistors OP1dB %s 5 dBm at slow_hot: %.2f dBm (%s)%s." \
    [expr {$op1db_tr < 5 ? "misses" : "meets"}] $op1db_tr $op1db_run \
    [expr {$op1db_tr < 5 ? "; listed in signoff/pending, while the row above judges the model" : ""}]]

# ---- doc/datasheet.md ----
set table [slurp [file join $spec table.md]]
set template {# eband_pa datasheet

Generated by `make datasheet` (scripts/datasheet.tcl); do not edit. Every
figure below comes from **@NAME@**, unless its caption names another run.

## Sign-off rows

The sign-off table of that run, each row at its worst corner. Rows of the
transistors are judged on the extracted `pa_cell` and `pa_ref`; OP1dB, Psat
and PAE come from the real-number model fitted on that extracted core.

@TABLE@

@OP1DB@

## S-parameters

![S-parameters](plots/ds_sparams.png)

S21, S11 and S22 of the whole amplifier at the calibrated code, extracted
core, at the five corners (bench `sp`, @NAME@). The band 71-76 GHz is shaded.

## Compression at 73 GHz

![Pout and PAE against Pin](plots/ds_compression.png)

Lines: the model (bench `model`, @NAME@). Points: transistor transients of
the extracted core at tt (bench `agree`, @NAME@), and the recorded sweeps of `make compress`
(doc/compress.md, runs of 2026-12-22 on the networks and core before these; not run again).

![Gain against Pin](plots/ds_gain.png)

Gain against drive, the model at the five corners (@NAME@).

## AM-PM

![AM-PM](plots/ds_ampm.png)

The phase of the output against drive, relative to small signal: the model
at the five corners (@NAME@).

## Calibration

![Calibration at tt](plots/ds_cal.png)

Iq (the current of pin VCCPA), CODE and DONE during a cold start at tt,
from the cal bench's deck with its waveform kept (run by `make datasheet`
into build/datasheet/cal, schematic bias blocks, extracted core).

![Iq error over seeds](plots/ds_iq_hist.png)

The Iq error before calibration (at the reset code) and after it, over
@NTT@ seeds at tt and @NFC@ at fast_cold: the bias-loop model driven by
the real pa_cal, fitted at each corner (bench `cal_model`, @NAME@).

## Layout

![pa_cell](plots/pa_cell_layout.png)

One segment of the power core as drawn by layout/pa_core.tcl (`make core-plot`).}
set md [open [file join $root doc datasheet.md] w]
puts -nonewline $md [string map [list @NAME@ $name @TABLE@ $table @OP1DB@ $op1db_note @NTT@ $nseeds(tt) @NFC@ $nseeds(fast_cold)] $template]
close $md
puts "datasheet: wrote doc/datasheet.md and [llength [glob -directory $plots ds_*.png]] plots"
