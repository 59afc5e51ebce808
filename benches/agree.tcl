#!/usr/bin/env tclsh
# agree bench
#
# The model's OP1dB against the transistors' at tt: the specification's
# stepped-amplitude transient, each amplitude run separately from the
# calibrated operating point.
#  1. the calibration transient of bench cal gives the code;
#  2. the model's figures at that code: `model::corner CODE` of
#     scripts/model.tcl: OP1dB settled (60 ns) and read over the
#     transistors' window (12-13 ns);
#  3. driven transients of the whole amplifier at that code
#     (scripts/drive.tcl: gear, 0.2 ps, reltol 1e-4, KLU), each read over
#     the 73 cycles (1 ns) that end at its stop:
#     - small signal, -25 dBm for 13 ns, read over 12-13 ns like the
#       large points: from the operating point the cell's current dips by
#       a fifth in 2.5 ns with no drive at all and rings back over some
#       20 ns (failure notes), so that a 1-2 ns window reads the gain
#       low. The bench fails where the gain moved by more than 0.05 dB
#       from 11-12 ns, or the cell's current is more than 5 % from its
#       operating point;
#     - two amplitudes 1.5 dB apart, 0.75 dB either side of the model's
#       settled Pin1dB, over the same window, each for 13 ns (12 ns of bias
#       settling, then the window); where they do not bracket the
#       transistors' P1dB, more 1.5 dB further out on that side, at most
#       three. Only the two points around 1 dB of compression enter the
#       interpolation: three points 1.5 dB apart, run until 2026-12-22,
#       cost 6 min more of CPU for the same spacing;
#  4. the transistors' OP1dB (scripts/compress.tcl: interpolated linearly
#     in drive power between the two points around 1 dB of compression);
# Prints op1db_diff_db = |model - transistors|, the model settled, and
# op1db_win_diff_db, the model over the transistors' window; for the
# record each point (with its Pout over 9-10 ns, and the cell's mean
# current beside the model's, design review R9), both OP1dB values, the
# transistors' OP1dB over 1-2 ns and the CPU time (about 20 min).
#
#   tclsh benches/agree.tcl check    (bench agree_check, make model)
# runs instead the check of the setting, recorded outside CI (about 35 min):
# the amplitude nearest compression, the model's settled Pin1dB, at the
# normal setting and again at 0.1 ps and reltol 1e-5, each for 13 ns and
# read over 12-13 ns. It prints check_diff_db, and fails above 0.1 dB.
set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts compress.tcl]
source [file join $root scripts drive.tcl]
bench::init agree

set mode [lindex $argv 0]
if {$mode ni {"" check}} { error "agree: unknown mode $mode" }

# 1. the calibration transient, as bench cal runs it
lassign [bench::calibrate] code iqf
puts [format "* calibrated code %d, Iq %.3f mA" $code [expr {$iqf*1e3}]]

# 2. the model at that code, over the window 12-13 ns as well
source [file join $root scripts model.tcl]
set t0 [clock seconds]
set model [model::corner $code 12e-9 13e-9]
set model_wall [expr {[clock seconds] - $t0}]
foreach key {op1db_dbm pin1db_dbm psat_dbm gain_db pae_op1db_pct op1db_win_dbm pin1db_win_dbm} {
    if {![dict exists $model $key] || ![string is double -strict [dict get $model $key]]} {
        error "agree: model::corner gave no number for $key"
    }
}
dict with model {
    puts [format "* model: OP1dB %.3f dBm at Pin %.3f dBm settled, %.3f dBm at Pin %.3f dBm over 12-13 ns; gain %.3f dB, Psat %.3f dBm, PAE at OP1dB %.2f %% (%d s)" \
              $op1db_dbm $pin1db_dbm $op1db_win_dbm $pin1db_win_dbm $gain_db $psat_dbm $pae_op1db_pct $model_wall]
}

# The model's settled cell current at a drive, from its sweep's rows
# {pin pout phase i0 ...}, linear between rows
proc model_i0 {pin} {
    global model
    set rows [dict get $model rows]
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        if {$pin >= [lindex $a 0] && $pin <= [lindex $b 0]} {
            set u [expr {($pin - [lindex $a 0])/([lindex $b 0] - [lindex $a 0])}]
            return [expr {[lindex $a 3] + $u*([lindex $b 3] - [lindex $a 3])}]
        }
    }
    error "agree: Pin $pin dBm is outside the model's sweep"
}

# One point: its dict and a record line
set cpu 0.0
proc point {name pin stop args} {
    global code cpu
    set m [drive::run $name $code $pin $stop {*}$args]
    set cpu [expr {$cpu + [dict get $m cpu_s]}]
    dict with m {
        puts [format "* %s: Pin %7.3f dBm, Pout %7.3f dBm, gain %6.3f dB, Idc %6.3f mA (cell %6.3f), P_DC %6.2f mW, PAE %5.2f %%, %.0f-%.0f ns; %s, OP %s, %.0f s" \
                  $name $pin_dbm $pout_dbm $gain_db [expr {1e3*($i_vcc + $i_vccpa)}] [expr {1e3*$i_vccpa}] \
                  [expr {1e3*$pdc_w}] [compress::pae $pin_dbm $pout_dbm $pdc_w] [expr {$t1*1e9}] [expr {$t2*1e9}] \
                  $setting $op_route $cpu_s]
    }
    return $m
}

# The check: the amplitude nearest compression at both settings
if {$mode eq "check"} {
    set pin [format %.3f [dict get $model pin1db_dbm]]
    set near [point near $pin 13e-9]
    set chk [point check $pin 13e-9 -setting check]
    set diff [expr {abs([dict get $chk pout_dbm] - [dict get $near pout_dbm])}]
    puts [format "* check at Pin %.3f dBm over 12-13 ns: Pout %.4f dBm at 0.1 ps and reltol 1e-5 (%s), %.4f dBm at 0.2 ps and 1e-4 (%s); cell %.3f against %.3f mA" \
              $pin [dict get $chk pout_dbm] [dict get $chk solver] [dict get $near pout_dbm] [dict get $near solver] \
              [expr {1e3*[dict get $chk i_vccpa]}] [expr {1e3*[dict get $near i_vccpa]}]]
    puts [format "* transients: 2 runs, %.0f s of ngspice analysis time" $cpu]
    puts [format "check_diff_db = %.4f" $diff]
    if {$diff > 0.1} {
        puts stderr "agree: the setting is not converged: the check run differs by [format %.3f $diff] dB"
        exit 1
    }
    exit 0
}

# 3a. small signal: 13 ns, read over the large points' window 12-13 ns
# beside 11-12 ns and 1-2 ns. From the operating point the cell's current
# dips by a fifth in the first 2.5 ns even with no drive, the same under
# KLU and Sparse, and rings back over some 20 ns; so the small-signal
# gain is read where the large points are.
set ss [point ss -25 13e-9 -also {2e-9 12e-9}]
set gss [dict get $ss gain_db]
set drift [expr {$gss - [dict get $ss also 12e-9 gain_db]}]
set shift [expr {[dict get $ss i_vccpa]/[dict get $ss op i_vccpa] - 1}]
puts [format "* small signal: gain %.4f dB over 12-13 ns, %+.4f dB from 11-12 ns, %.4f dB over 1-2 ns; cell %.3f mA, %+.2f %% from its operating point (%.3f mA over 1-2 ns)" \
          $gss $drift [dict get $ss also 2e-9 gain_db] [expr {1e3*[dict get $ss i_vccpa]}] [expr {100*$shift}] \
          [expr {1e3*[dict get $ss also 2e-9 i_vccpa]}]]
if {abs($drift) > 0.05 || abs($shift) > 0.05} { error "agree: the small-signal run has not settled by 12 ns" }

# 3b. two amplitudes 1.5 dB apart, either side of the model's settled
# Pin1dB, over 12-13 ns, 13 ns each, with the windows 1-2 ns and 9-10 ns
# (settling) read as well
set p1 [dict get $model pin1db_dbm]
set points [list [list -25 [dict get $ss pout_dbm]]]
set early [list [list -25 [dict get $ss also 2e-9 pout_dbm]]]
set runs {}
proc large {pin} {
    global runs points early
    set pin [format %.3f $pin]
    set m [point p[llength $runs] $pin 13e-9 -also {2e-9 10e-9}]
    set late [dict get $m also 10e-9 pout_dbm]
    puts [format "* p%d: Pout over 9-10 ns %.3f dBm (%+.3f dB from 12-13 ns), over 1-2 ns %.3f dBm; cell %.3f mA, the model's %.3f mA settled" \
              [llength $runs] $late [expr {$late - [dict get $m pout_dbm]}] [dict get $m also 2e-9 pout_dbm] \
              [expr {1e3*[dict get $m i_vccpa]}] [expr {1e3*[model_i0 $pin]}]]
    lappend runs $m
    lappend points [list $pin [dict get $m pout_dbm]]
    lappend early [list $pin [dict get $m also 2e-9 pout_dbm]]
}
foreach d {-0.75 0.75} { large [expr {$p1 + $d}] }

# 3c. further out, 1.5 dB at a time, while the points do not bracket
# 1 dB of compression
proc gain_of {p} { expr {[lindex $p 1] - [lindex $p 0]} }
set lo [expr {$p1 - 0.75}]
set hi [expr {$p1 + 0.75}]
for {set k 0} {$k < 3} {incr k} {
    set s [lsort -real -index 0 [lrange $points 1 end]]
    if {[gain_of [lindex $s 0]] <= $gss - 1} {
        set lo [expr {$lo - 1.5}]
        large $lo
    } elseif {[gain_of [lindex $s end]] > $gss - 1} {
        set hi [expr {$hi + 1.5}]
        large $hi
    } else {
        break
    }
}

# 4. the transistors' OP1dB
lassign [compress::p1db $points $gss] op1db pin1db
puts [format "gss_tr_db = %.4f" $gss]
puts [format "pin1db_tr_dbm = %.4f" $pin1db]
puts [format "op1db_tr_dbm = %.4f" $op1db]
puts [format "op1db_model_dbm = %.4f" [dict get $model op1db_dbm]]
puts [format "op1db_model_win_dbm = %.4f" [dict get $model op1db_win_dbm]]
if {[catch {compress::p1db $early [dict get $ss also 2e-9 gain_db]} e]} {
    puts "* over 1-2 ns: $e"
} else {
    puts [format "* the transistors' OP1dB over 1-2 ns: %.3f dBm at Pin %.3f dBm" {*}$e]
}

puts [format "* transients: %d runs, %.0f s of ngspice analysis time" [expr {[llength $runs] + 1}] $cpu]
puts [format "op1db_win_diff_db = %.4f" [expr {abs([dict get $model op1db_win_dbm] - $op1db)}]]
puts [format "op1db_diff_db = %.4f" [expr {abs([dict get $model op1db_dbm] - $op1db)}]]
