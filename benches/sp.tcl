#!/usr/bin/env tclsh
# sp bench: S-parameters of the whole amplifier at its calibrated bias.
# A command bench of signoff/eband_pa.toml: it runs in the project's root with
# SIGNOFF_HEADER (models, temperature, seed, vdd and vlogic), SIGNOFF_NETLIST
# (the cells) and SIGNOFF_DIR (its own run folder) set.
#  1. the cal transient (benches/cal.sp, the same deck as bench cal): its final
#     code and Iq_final;
#  2. an operating point and .sp from 1 to 200 GHz in 0.05 GHz steps
#     (101 points over 71-76 GHz, 3981 over 1-200 GHz), the DAC bits held at
#     that code (spice/pa_cal_held.spice); it fails when the operating
#     point's Iq differs from the transient's Iq_final by more than 1 %;
#  3. prints gain73_db, flat_db and mu_min (scripts/sparam.tcl), and
#     iq_op_ma, sp_code for the record.
# With the argument `sweep` (bench sp_sweep), step 2 runs nine times with
# L_cbb and L_emit at 0.5, 1 and 1.5 times their estimates and prints
# mu_min_sweep, the least mu (design review R4).
# Any simulation error, failed measure or missing figure exits non-zero.
set root [pwd]
source [file join $root scripts sparam.tcl]

proc need {name} {
    if {![info exists ::env($name)]} { error "sp: $name is not set (run through signoff)" }
    return $::env($name)
}
set dir [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]

# Run one ngspice deck in the run folder; return its output. ngspice's own
# error lines, and a measure that failed, end the bench.
proc ngspice {name text} {
    set deck [file join $::dir $name.sp]
    set f [open $deck w]; puts $f $text; close $f
    if {[catch {exec ngspice -b $deck 2>@1} out]} {
        set f [open [file join $::dir $name.log] w]; puts $f $out; close $f
        error "sp: ngspice failed on $name.sp: [string range $out end-600 end]"
    }
    set f [open [file join $::dir $name.log] w]; puts $f $out; close $f
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!} $line]} {
            error "sp: $name.sp: $line"
        }
    }
    return $out
}
proc value {out name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $out -> v] || ![string is double -strict $v]} {
        error "sp: no value of $name"
    }
    return $v
}

# 1. the calibration transient, as bench cal runs it. The sign-off tool
# fills in $ROOT in a deck and in the project files it includes; here the
# same is done by reading each such include into the deck.
proc expand {text base} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set name [string map [list {$ROOT} $::root] $name]
            if {[file pathtype $name] ne "absolute"} { set name [file join $base $name] }
            set f [open $name]; set inner [read $f]; close $f
            lappend lines "* from $name" [expand $inner [file dirname $name]]
        } else {
            lappend lines [string map [list {$ROOT} $::root] $line]
        }
    }
    return [join $lines \n]
}
set f [open [file join $root benches cal.sp]]; set cal [read $f]; close $f
set cal [expand [join [lrange [split $cal \n] 1 end] \n] [file join $root benches]]
set out [ngspice cal "eband_pa sp: calibration transient\n.include \"$header\"\n.include \"$netlist\"\n$cal"]
set code [expr {int(round([value $out cal_code]))}]
set iqf [value $out iqf]
if {[value $out cal_err_flag] > 0.5} { puts stderr "sp: note: CAL_ERR is high at code $code" }

# 2. operating point and S-parameters at that code; the interconnect
# estimates L_cbb and L_emit are the top's defaults unless given.
proc sparameters {name {params ""}} {
    global code dir header netlist root
    set data [file join $dir $name.txt]
    set deck "eband_pa sp: S-parameters at the calibrated code $params
.include \"$header\"
.include \"$netlist\"
.param held_b4=[expr {($code>>4)&1}] held_b3=[expr {($code>>3)&1}] held_b2=[expr {($code>>2)&1}] held_b1=[expr {($code>>1)&1}] held_b0=[expr {$code&1}]
.include $root/spice/pa_cal_held.spice
.include $root/spice/eband_pa.spice
vvcc vcc 0 {vdd}
vvddl vddl 0 {vlogic}
iiref 0 iref 25.0u
vclk clk 0 0
vpor por_n 0 {vlogic}
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc vddl 0 iref clk por_n done cal_err eband_pa $params
.control
op
let iq_op = i(v.xdut.viq)
print iq_op
sp lin 3981 1e9 200e9
set wr_singlescale
set wr_vecnames
wrdata $data S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end"
    set out [ngspice $name $deck]
    return [list [value $out iq_op] [sparam::read $data]]
}

if {$argv eq "sweep"} {
    # Design review R4: L_cbb and L_emit each at 0.5, 1 and 1.5 times their
    # estimates (8 pH; 1 pH a segment); the least mu over the nine.
    set least Inf
    foreach k1 {0.5 1 1.5} {
        foreach k2 {0.5 1 1.5} {
            set p [format "l_cbb=%gp l_emit=%gp" [expr {8*$k1}] [expr {1*$k2}]]
            lassign [sparameters sweep_${k1}_$k2 $p] iqop s
            set mu [sparam::mu_min $s 1e9 200e9 400]
            puts [format "* %s: mu_min %.4f, gain73 %.3f dB" $p $mu [sparam::gain_db $s 73e9]]
            set least [expr {min($least, $mu)}]
        }
    }
    puts [format "mu_min_sweep = %.4f" $least]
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
puts [format "iq_op_ma = %.4f" [expr {$iqop*1e3}]]
puts "sp_code = $code"
