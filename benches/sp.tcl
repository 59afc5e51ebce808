#!/usr/bin/env tclsh
# sp bench
#
# S-parameters of the whole amplifier at its calibrated bias.
# A command bench of signoff/eband_pa.toml: it runs in the project's root with
# SIGNOFF_HEADER (models, temperature, seed, vdd and vlogic), SIGNOFF_NETLIST
# (the cells) and SIGNOFF_DIR (its own run folder) set.
#  1. the cal transient (benches/cal.sp, the same deck as bench cal): its final
#     code and Iq_final;
#  2. an operating point and .sp from 1 to 200 GHz in 0.05 GHz steps
#     (101 points over 71-76 GHz, 3981 over 1-200 GHz), the DAC bits held at
#     that code (spice/pa_cal_held.spice); it fails when the operating
#     point's Iq differs from the transient's Iq_final by more than 1 %;
#  3. prints gain73_db, flat_db, mu_min and mu_local_min (the least local
#     minimum of mu from 2 to 200 GHz; at 1 GHz mu reads 1/|S22|), from
#     scripts/sparam.tcl, and iq_op_ma, sp_code for the record.
# With the argument `sweep` (bench sp_sweep), step 2 runs nine times with
# L_cbb and L_emit at 0.5, 1 and 2 times their drawn estimates (the top's
# defaults in spice/eband_pa.spice) and prints mu_min_sweep and
# mu_local_sweep, the least mu and least local minimum over the nine
# (design review R4, T1).
# Any simulation error, failed measure or missing figure exits non-zero.
set root [pwd]
source [file join $root scripts sparam.tcl]
source [file join $root scripts bench.tcl]
bench::init sp

# 1. the calibration transient, as bench cal runs it
lassign [bench::calibrate] code iqf

# 2. operating point and S-parameters at that code; the interconnect
# estimates L_cbb and L_emit are the top's defaults unless given.
proc sparameters {name {params ""}} {
    global code
    set data [file join $bench::dir $name.txt]
    set deck "[bench::held_deck "sp: S-parameters at the calibrated code $params" $code $params]
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
op
let iq_op = -i(vvccpa)
print iq_op
sp lin 3981 1e9 200e9
set wr_singlescale
set wr_vecnames
wrdata $data S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end"
    set out [bench::ngspice $name $deck]
    return [list [bench::value $out iq_op] [sparam::read $data]]
}

if {$argv eq "sweep"} {
    # Design review R4 and T1: L_cbb and L_emit each at 0.5, 1 and 2 times
    # their drawn estimates, read from the top's subcircuit line
    set f [open [file join $root spice eband_pa.spice]]; set top [read $f]; close $f
    foreach name {l_cbb l_emit} {
        if {![regexp -line "^\\.subckt eband_pa .* $name=(\\S+)p" $top -> est($name)] || ![string is double -strict $est($name)]} {
            error "sp: no default $name in pH on eband_pa's subcircuit line"
        }
    }
    set least Inf
    set least_local Inf
    foreach k1 {0.5 1 2} {
        foreach k2 {0.5 1 2} {
            set p [format "l_cbb=%gp l_emit=%gp" [expr {$est(l_cbb)*$k1}] [expr {$est(l_emit)*$k2}]]
            lassign [sparameters sweep_${k1}_$k2 $p] iqop s
            set mu [sparam::mu_min $s 1e9 200e9 400]
            set mul [sparam::mu_local_min $s 2e9 200e9 400]
            puts [format "* %s: mu_min %.4f, mu_local_min %.4f, gain73 %.3f dB" $p $mu $mul [sparam::gain_db $s 73e9]]
            set least [expr {min($least, $mu)}]
            set least_local [expr {min($least_local, $mul)}]
        }
    }
    puts [format "mu_min_sweep = %.4f" $least]
    puts [format "mu_local_sweep = %.4f" $least_local]
    exit 0
}

lassign [sparameters sp] iqop s
if {abs($iqop - $iqf) > 0.01 * abs($iqf)} {
    error [format "sp: the operating point's Iq %.4g mA differs from the transient's %.4g mA by more than 1 %%" [expr {$iqop*1e3}] [expr {$iqf*1e3}]]
}

# 3. figures
puts [format "gain73_db = %.4f" [sparam::gain_db $s 73e9]]
puts [format "flat_db = %.4f" [sparam::flat_db $s 71e9 76e9 51]]
puts [format "mu_min = %.4f" [sparam::mu_min $s 1e9 200e9 400]]
puts [format "mu_local_min = %.4f" [sparam::mu_local_min $s 2e9 200e9 400]]
puts [format "iq_op_ma = %.4f" [expr {$iqop*1e3}]]
puts "sp_code = $code"
