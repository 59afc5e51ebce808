#!/usr/bin/env tclsh
# bias-loop model bench
#
# The bias loop's real-number model fitted on the extracted core at this
# corner, then the real pa_cal calibrating it over many seeds:
#  1. scripts/fit_bias.tcl fits the model's parameters (held codes in run
#     and search mode, one finger behind its ballast, the comparator) and
#     prints the fit's residuals;
#  2. model/cal_seeds.sv calibrates seeds 1..1000 of the model at those
#     parameters; the per-seed CSV stays in the run folder.
# Prints the model's figures over the seeds (model/cal_seeds.sv names
# them): the sigma of the tracking error and of the Iq error after
# calibration, the Iq error's mean and worst, the sigma and worst before
# calibration, the counts of CAL_ERR, of dies past 6 % or in CAL_ERR and of
# codes past half a step, the farthest in steps; then the fitted x, k, y,
# area exponent s, ov_hold and comparator offset, and the parameters as a
# row of the model's table.
#   tclsh benches/cal_model.tcl [SEEDS]
set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts fit_bias.tcl]
bench::init cal_model
set n [expr {$argc > 0 ? [lindex $argv 0] : 1000}]

# Fit at the corner, on the die without mismatch
set f [open $bench::header]; set h [read $f]; close $f
if {[regexp {_mismatch\M} $h]} { error "cal_model: the header draws mismatch; the fit wants the nominal die (run without samples)" }
set p [fit_bias::fit]
puts "* cal_model: [bench::need SIGNOFF_CORNER]: [fit_bias::row $p]"

# Calibrate the model over the seeds
set r [fit_bias::seeds $p $n]
foreach {name key fmt} {
    model_track_sigma_pct     track_sigma_pct     %.4f
    model_iq_sigma_pct        iq_after_sigma_pct  %.4f
    model_iq_mean_pct         iq_after_mean_pct   %.4f
    model_iq_worst_pct        iq_after_worst_pct  %.4f
    model_iq_before_sigma_pct iq_before_sigma_pct %.4f
    model_iq_before_worst_pct iq_before_worst_pct %.4f
    model_cal_err_count       cal_err_count       %d
    model_over_limit_count    over_limit_count    %d
    model_past_half_count     past_half_count     %d
    model_step_worst          step_worst          %.4f
} { puts [format "$name = $fmt" [dict get $r $key]] }
foreach k {x16 kappa16 y16 s16 ov_hold sig_cmp} { puts [format "model_%s = %.5g" $k [dict get $p $k]] }
