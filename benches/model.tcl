#!/usr/bin/env tclsh
# model bench
#
# The real-number model fitted on the extracted core at this corner:
#  1. the calibration transient of bench cal gives the code;
#  2. scripts/model.tcl runs the fit's simulations at that code (operating
#     point and S21, the collectors' load, the base node, the feed, the DC
#     family with the bases forced behind the ballasts, the thermal step),
#     writes the parameters and runs model/pa_env.sv in Icarus: each input
#     power from -20 to +16 dBm alone from the operating point, 60 ns;
#  3. OP1dB against the small-signal gain at -20 dBm, Psat the largest
#     Pout of the sweep, PAE at OP1dB with both rails' DC power.
# Prints op1db_dbm, psat_dbm, pae_op1db_pct and, for the record, the gain,
# the input P1dB, the same over a 12-13 ns window, the fit's residuals and
# the model's anchor on the operating point.
set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts model.tcl]
bench::init model

lassign [bench::calibrate] code iqf
set r [model::corner $code]
dict with r {}
foreach {k v} $residuals {
    if {$k eq "ampm_pts"} continue
    puts [format "* fit %s: %.4g" $k $v]
}
foreach {k v} $anchor { puts [format "* anchor %s: %s" $k $v] }
puts [format "op1db_dbm = %.3f" $op1db_dbm]
puts [format "psat_dbm = %.3f" $psat_dbm]
puts [format "pae_op1db_pct = %.2f" $pae_op1db_pct]
puts [format "gain_ss_db = %.3f" $gain_db]
puts [format "pin1db_dbm = %.3f" $pin1db_dbm]
puts [format "op1db_win_dbm = %.3f" $op1db_win_dbm]
puts "model_code = $code"
