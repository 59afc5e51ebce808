# Bias-loop fit
#
# Fits the parameters of the bias loop's real-number model
# (model/bias_loop.sv) at one corner from operating points, and runs that
# model's calibration over many seeds. Tcl 8.6: `source` it after
# scripts/bench.tcl inside a command bench that has called bench::init
# (it simulates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
# $SIGNOFF_DIR). Everything lives in namespace fit_bias.
#
#   set p [fit_bias::fit]           the corner's parameters, a dict; prints the fit
#   set r [fit_bias::seeds $p 1000] the model's calibration over seeds 1..1000: a dict
#                                   of track_sigma_pct iq_after_sigma_pct
#                                   iq_after_worst_pct (and the rest of its line)
#   fit_bias::row $p                the parameters as a row of bias_loop.sv's table
#
# The fit (no mismatch, at the corner):
#  1. the amplifier at held codes 0, 4, ..., 28, 31 in run mode (Iq from
#     vccpa; Qref's collector current, which is the DAC's) and in search
#     mode (the replica's eight collectors): straight lines against the
#     code, their residuals in LSB, the span and the tracking at each code;
#  2. one power finger as drawn (rhigh ballast, CE and CB npn13G2 Nx=1) at
#     the manifold, CB rail and collector voltages of step 1 at code 16: its
#     base current and Rb give x; copies at area 0.8-1.2 (the kit's area
#     draw acts as m), at the node +-1 mV and with Rb +5 % check the law
#     (1) of bias_loop.sv;
#  3. the comparator alone, IREF from the bench's mirror, Irep swept at DC:
#     the trip and Rs, the sensitivity that turns the offset into current;
#     then its delays at overdrives of 0.05-0.8 %, and the overdrive it
#     resolves within the 40 ns from a code step to the logic's sample, less
#     the replica's half response (measured in step 1).
# Informative lines begin with "* fit_bias:" and hold no "name = value".
# Any simulation error, missing value or unsolvable fit is an error.

namespace eval fit_bias {
    variable root [pwd]
    variable N 40                   ;# power fingers
    variable NR 8                   ;# replica fingers
    # bench cmp_offset, row r10_cmp_offset: 0.405 mV at tt over 10 seeds (CI-f345552)
    variable cmp_offset_mv 0.405
    variable codes {0 4 8 12 16 20 24 28 31}
    variable names {iq16_ma iq_step ir16_ma ir_step x16 kappa16 y16 ithr_ma sig_cmp ov_hold}
}

proc fit_bias::say {text} { puts "* fit_bias: $text" }

# Run one deck in the run folder; return its standard output alone, so
# that ngspice's notes on stderr never split a printed line. Errors as in
# bench::ngspice.
proc fit_bias::spice {name text} {
    set deck [file join $bench::dir $name.sp]
    set err [file join $bench::dir $name.err]
    set f [open $deck w]; puts $f $text; close $f
    set failed [catch {exec ngspice -b $deck 2> $err} out]
    set f [open [file join $bench::dir $name.log] w]; puts $f $out; close $f
    set f [open $err]; set notes [read $f]; close $f
    if {$failed} { error "fit_bias: ngspice failed on $name.sp: [string range "$out\n$notes" end-600 end]" }
    foreach line [split "$out\n$notes" \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!} $line]} {
            error "fit_bias: $name.sp: $line"
        }
    }
    return $out
}

# 1 if v is a finite number (Tcl reads nan and inf as doubles)
proc fit_bias::finite {v} {
    return [expr {[string is double -strict $v] && $v == $v && abs($v) < 1e300}]
}

# Vt at the corner's temperature (V)
proc fit_bias::vt {} {
    return [expr {8.617333e-5 * ([bench::need SIGNOFF_TEMP] + 273.15)}]
}

# Least-squares line through {x y} pairs: {a b}, y = a + b x
proc fit_bias::line {pts} {
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $pts {
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
    }
    set d [expr {$n*$sxx - $sx*$sx}]
    if {$n < 2 || $d == 0} { error "fit_bias: a line needs two codes" }
    set b [expr {($n*$sxy - $sx*$sy)/$d}]
    return [list [expr {($sy - $b*$sx)/$n}] $b]
}

# 1. The amplifier at held codes, run and search mode: one transient from
# a cold start, the code and DONE stepped every 350 ns (an operating point at
# each code failed at slow_cold and slow_hot, and latches are only defined
# from a start). The logic is pa_cal_held's with its bits and DONE taken from
# the stepped nodes fitcode and fitdone; each figure is the mean over the
# last 40 ns of its step, and its drift from the 40 ns before tells the
# settling. Returns {run search}: dicts code -> dict name -> value; search
# also holds h50, the replica's mean time to half its step after the code
# steps 12 -> 16 and 16 -> 20 (s).
proc fit_bias::held_steps {} {
    variable root
    variable codes
    set rep [bench::replica_probes]
    set qref "@q.xdut.xcore.xref.xqref.qnpn13g2\[ic\]"
    set hold 350e-9
    set t0 400e-9
    # the steps: every code in run mode, then in search mode
    set steps {}
    foreach d {1 0} { foreach c $codes { lappend steps $c $d } }
    set pc "0 [lindex $steps 0]"; set pd "0 [lindex $steps 1]"
    set k 0
    foreach {c d} $steps {
        set t [expr {$t0 + $k*$hold}]
        if {$k > 0} { append pc " [expr {$t - 1e-9}] $pc_last $t $c"; append pd " [expr {$t - 1e-9}] $pd_last $t $d" }
        set pc_last $c; set pd_last $d
        incr k
    }
    set tstop [expr {$t0 + $k*$hold}]
    set bits ""
    foreach b {4 3 2 1 0} {
        append bits "bd$b d$b vss v = (floor((v(fitcode) + 0.5)/[expr {1 << $b}]) - 2*floor((v(fitcode) + 0.5)/[expr {2 << $b}])) * v(vddl, vss)\n"
    }
    set meas ""
    set k 0
    foreach {c d} $steps {
        set t [expr {$t0 + $k*$hold}]
        set m [expr {$d ? "r" : "s"}]$c
        foreach n {iq irep idac vb vbrf vcb vcout} {
            append meas "meas tran ${n}_$m avg $n from=[expr {$t + $hold - 40e-9}] to=[expr {$t + $hold - 1e-9}]\n"
        }
        append meas "meas tran iqp_$m avg iq from=[expr {$t + $hold - 80e-9}] to=[expr {$t + $hold - 41e-9}]\n"
        append meas "meas tran irp_$m avg irep from=[expr {$t + $hold - 80e-9}] to=[expr {$t + $hold - 41e-9}]\n"
        incr k
    }
    # the replica's half response to the 4-code steps 12 -> 16 and 16 -> 20
    set k [expr {[llength $codes]}]
    foreach {a b} {12 16 16 20} {
        set t [expr {$t0 + ($k + [lsearch $codes $b])*$hold - 1e-9}]
        append meas "let mid_$b = (irep_s$a + irep_s$b)/2\nmeas tran t50_$b when irep=\$&mid_$b cross=1 td=$t\nlet h50_$b = t50_$b - $t\nprint h50_$b\n"
    }
    set deck "eband_pa fit_bias: held codes, stepped
.include \"$bench::header\"
.include \"$bench::netlist\"
.global fitcode fitdone
.subckt pa_cal_a clk por_n cmp d4 d3 d2 d1 d0 done cal_err vddl vss
$bits\
bdone done vss v = v(fitdone) * v(vddl, vss)
rerr cal_err vss 1k
.ends pa_cal_a
.include $root/spice/eband_pa.spice
vvcc vcc 0 pwl(0 0 200n {vdd})
vvccpa vccpa 0 pwl(0 0 200n {vdd})
vvddl vddl 0 {vlogic}
vrs vrs 0 pwl(0 0 200n {vdd})
.include $root/benches/iref_src.spice
vclk clk 0 0
vpor por_n 0 {vlogic}
vfitcode fitcode 0 pwl($pc)
vfitdone fitdone 0 pwl($pd)
xdut rfin rfout vcc vccpa vddl 0 iref clk por_n done cal_err eband_pa
rin rfin 0 50
rout rfout 0 50
.control
set num_threads=1
save i(vvccpa) v(xdut.xbm.vb) v(xdut.brf) v(xdut.vcb) v(xdut.cout) $qref [join $rep]
tran 1n $tstop
let iq = -i(vvccpa)
let irep = [join $rep " + "]
let idac = $qref
let vb = v(xdut.xbm.vb)
let vbrf = v(xdut.brf)
let vcb = v(xdut.vcb)
let vcout = v(xdut.cout)
$meas.endc
.end
"
    set out [spice fit_held $deck]
    set run {}; set search {}
    foreach {c d} $steps {
        set m [expr {$d ? "r" : "s"}]$c
        foreach n {iq irep idac vb vbrf vcb vcout iqp irp} {
            set v [bench::value $out ${n}_$m]
            if {$d} { dict set run $c $n $v } else { dict set search $c $n $v }
        }
    }
    dict set search h50 [expr {([bench::value $out h50_16] + [bench::value $out h50_20])/2}]
    return [list $run $search]
}

# One finger's lines: ballast from node, CE of area m, CB; meters vb_T, vc_T
proc fit_bias::finger {t node m {l 68u}} {
    return "vb_$t $node nb_$t 0
xr_$t b_$t nb_$t 0 rhigh w=0.5u l=$l b=0 m=1
xe_$t x_$t b_$t 0 0 npn13G2 Nx=1 m=$m
xc_$t cc_$t cb x_$t 0 npn13G2 Nx=1
vc_$t c cc_$t 0
"
}

# 2. One finger as drawn at the manifold's voltage vn: a dict of the
# collector and base currents and base node voltages of its copies
proc fit_bias::finger_ops {vn vcb vcout} {
    variable root
    set tags {a08 0.8 a09 0.9 a10 1.0 a11 1.1 a12 1.2}
    set deck "fit_bias: one finger behind its ballast
.include \"$bench::header\"
vn n 0 $vn
vnp np 0 [expr {$vn + 1e-3}]
vnm nm 0 [expr {$vn - 1e-3}]
vcb cb 0 $vcb
vcc c 0 $vcout
"
    foreach {t m} $tags { append deck [finger $t n $m] }
    append deck [finger up np 1] [finger dn nm 1] [finger rb n 1 71.4u]
    set all {a08 a09 a10 a11 a12 up dn rb}
    append deck ".control\nset num_threads=1\nop\n"
    foreach t $all { append deck "let ic_$t = i(vc_$t)\nlet ib_$t = i(vb_$t)\nlet vbase_$t = v(b_$t)\n" }
    append deck "print [join [lmap t $all {list ic_$t ib_$t vbase_$t}]]\n.endc\n.end\n"
    set out [spice fit_finger $deck]
    set r {}
    foreach t $all { foreach q {ic ib vbase} { dict set r ${q}_$t [bench::value $out ${q}_$t] } }
    return $r
}

# The comparator alone on the bench's IREF mirror, Irep a source of WAVE
proc fit_bias::cmp_rig {title wave} {
    variable root
    return "fit_bias: $title
.include \"$bench::header\"
.include \"$bench::netlist\"
vvcc vcc 0 {vdd}
vvddl vddl 0 {vlogic}
vrs vrs 0 {vdd}
.include $root/benches/iref_src.spice
vmi iref irefc 0
vib ibias 0 {vdd-0.9}
irep crep 0 $wave
xcmp vcc vddl irefc crep ibias out 0 cmp"
}

# 3. The comparator alone: {ithr_ma rs_ohm iref_ua}
proc fit_bias::cmp_trip {} {
    set deck "[cmp_rig {the comparator's trip at DC} {dc 4.8m}]
.csparam vhalf={vlogic/2}
.control
set num_threads=1
dc irep 4.60m 5.10m 0.5u
meas dc ithr when v(out)=\$&vhalf cross=1
meas dc vc1 find v(crep) at=4.75m
meas dc vc2 find v(crep) at=4.90m
meas dc irefv find i(vmi) at=4.83m
let ithr_ma = ithr*1e3
let rs_ohm = (vc1 - vc2)/0.15e-3
let iref_ua = irefv*1e6
print ithr_ma rs_ohm iref_ua
.endc
.end
"
    set out [spice fit_cmp $deck]
    return [list [bench::value $out ithr_ma] [bench::value $out rs_ohm] [bench::value $out iref_ua]]
}

# 3b. The comparator alone, its delay at small overdrives: Irep steps from
# 1.4 % (a code) beyond the trip to ov short of it, each way, for each ov
# of ovs (over the trip). Returns a list {ov fall rise} (s).
proc fit_bias::cmp_delays {ithr_ma ovs} {
    set thr [expr {$ithr_ma*1e-3}]
    set pwl "0 [expr {$thr*1.014}]"
    set meas ""
    set t 1e-6
    set i 0
    foreach ov $ovs {
        append pwl " $t [expr {$thr*1.014}] [expr {$t + 1e-9}] [expr {$thr*(1 - $ov)}]"
        append meas "meas tran f$i when v(out)=\$&v5 fall=1 td=$t\nlet df$i = f$i - $t\nprint df$i\n"
        set t [expr {$t + 0.25e-6}]
        append pwl " $t [expr {$thr*(1 - $ov)}] [expr {$t + 1e-9}] [expr {$thr*0.986}]"
        set t [expr {$t + 0.25e-6}]
        append pwl " $t [expr {$thr*0.986}] [expr {$t + 1e-9}] [expr {$thr*(1 + $ov)}]"
        append meas "meas tran r$i when v(out)=\$&v5 rise=1 td=$t\nlet dr$i = r$i - $t\nprint dr$i\n"
        set t [expr {$t + 0.25e-6}]
        append pwl " $t [expr {$thr*(1 + $ov)}] [expr {$t + 1e-9}] [expr {$thr*1.014}]"
        set t [expr {$t + 0.25e-6}]
        incr i
    }
    set deck "[cmp_rig {the comparator's delay at small overdrives} "pwl($pwl)"]
cl out 0 10f
.csparam v5={vlogic/2}
.control
set num_threads=1
tran 0.1n $t
$meas.endc
.end
"
    set out [spice fit_cmpd $deck]
    set r {}
    set i 0
    foreach ov $ovs {
        lappend r [list $ov [bench::value $out df$i] [bench::value $out dr$i]]
        incr i
    }
    return $r
}

# The overdrive at which the mean of the comparator's fall and rise delays
# (cmp_delays) equals window, interpolated in ln(ov). If even the least
# overdrive resolves in time, that one (an upper bound); if none does, an
# error: the model would understate what stays unresolved.
proc fit_bias::resolve {delays window} {
    set prev {}
    foreach d $delays {
        lassign $d ov f r
        set t [expr {($f + $r)/2}]
        if {$t <= $window} {
            if {$prev eq ""} { return $ov }
            lassign $prev ov0 t0
            return [expr {exp(log($ov0) + (log($ov) - log($ov0))*($t0 - $window)/($t0 - $t))}]
        }
        set prev [list $ov $t]
    }
    error "fit_bias: the comparator resolves none of the overdrives [join [lmap d $delays {lindex $d 0}] {, }] within [format %.1f [expr {1e9*$window}]] ns"
}

# Solve ln(i/a) + x(r i - 1) + k(i/a - 1) = u, the law (1) of bias_loop.sv
proc fit_bias::law {a r x k u} {
    set i 1.0
    for {set n 0} {$n < 60} {incr n} {
        set f [expr {log($i/$a) + $x*($r*$i - 1) + $k*($i/$a - 1) - $u}]
        set i [expr {max(1e-3, $i - $f/(1.0/$i + $x*$r + $k/$a))}]
        if {abs($f) < 1e-13} { return $i }
    }
    error "fit_bias: the finger's law does not converge (a $a, x $x, k $k)"
}

# Fit the model's parameters at the corner; print the fit and its residuals
proc fit_bias::fit {} {
    variable N
    variable NR
    variable codes
    variable cmp_offset_mv
    set vt [vt]
    set lsb [expr {1.0/72}]

    # 1. Iq, the replica and the DAC against the code
    lassign [held_steps] run search
    set piq {}; set pir {}; set pdac {}
    set drift 0.0
    foreach c $codes {
        lappend piq $c [expr {1e3*[dict get $run $c iq]}]
        lappend pir $c [expr {1e3*$N/$NR*[dict get $search $c irep]}]
        lappend pdac $c [expr {1e6*[dict get $run $c idac]}]
        set drift [expr {max($drift, abs([dict get $run $c iq]/[dict get $run $c iqp] - 1),
                                     abs([dict get $search $c irep]/[dict get $search $c irp] - 1))}]
    }
    lassign [line $piq] qa qb
    lassign [line $pir] ra rb
    lassign [line $pdac] da db
    set iq16 [expr {$qa + 16*$qb}]
    set ir16 [expr {$ra + 16*$rb}]
    set dac16 [expr {$da + 16*$db}]
    say [format "lines over codes %s: Iq %.4f mA + %.4f mA/code; (N/Nr) Irep %.4f mA + %.4f mA/code; DAC %.2f uA + %.3f uA/code (%.2f offset units)" \
             [join $codes ,] $qa $qb $ra $rb $da $db [expr {$da/$db}]]
    say [format "code 16: Iq %.4f mA, step %.4f %%; (N/Nr) Irep %.4f mA, step %.4f %%; DAC %.2f uA, step %.4f %% (design 1.3889 %%)" \
             $iq16 [expr {100*$qb/$iq16}] $ir16 [expr {100*$rb/$ir16}] $dac16 [expr {100*$db/$dac16}]]
    say [format "span of Iq: %+.2f %% at code 0, %+.2f %% at code 31 (simulated, over code 16's); largest drift of a step's last 40 ns from the 40 ns before %.4f %%" \
             [expr {100*([dict get $piq 0]/$iq16 - 1)}] [expr {100*([dict get $piq 31]/$iq16 - 1)}] [expr {100*$drift}]]
    set worst 0.0; set worst_dac 0.0
    foreach c $codes {
        set eq [expr {([dict get $piq $c] - $qa - $c*$qb)/$qb}]
        set er [expr {([dict get $pir $c] - $ra - $c*$rb)/$rb}]
        set ed [expr {([dict get $pdac $c] - $da - $c*$db)/$db}]
        set worst [expr {max($worst, abs($eq), abs($er))}]
        set worst_dac [expr {max($worst_dac, abs($ed))}]
        say [format "code %2d: Iq %.4f mA, residual %+.3f LSB; (N/Nr) Irep %.4f mA, %+.3f LSB; DAC %.2f uA, %+.3f LSB; tracking %+.3f %%" \
                 $c [dict get $piq $c] $eq [dict get $pir $c] $er [dict get $pdac $c] $ed \
                 [expr {100*([dict get $piq $c]/[dict get $pir $c] - 1)}]]
    }
    say [format "largest residual: Iq and replica lines %.3f LSB, DAC %.3f LSB" $worst $worst_dac]

    # 2. One finger at code 16's operating point
    set vn [dict get $run 16 vbrf]
    set f [finger_ops $vn [dict get $run 16 vcb] [dict get $run 16 vcout]]
    set ic0 [dict get $f ic_a10]
    set ib0 [dict get $f ib_a10]
    set rb0 [expr {($vn - [dict get $f vbase_a10])/$ib0}]
    set rb1 [expr {($vn - [dict get $f vbase_rb])/[dict get $f ib_rb]}]
    set x [expr {$ib0*$rb0/$vt}]
    set y [expr {([dict get $run 16 vb] - $vn)/$vt}]
    set s [expr {log([dict get $f ic_a11]/[dict get $f ic_a09])/log(1.1/0.9)}]
    set g [expr {$vt*log([dict get $f ic_up]/[dict get $f ic_dn])/2e-3}]
    set sr [expr {log([dict get $f ic_rb]/$ic0)/log($rb1/$rb0)}]
    if {$s <= 0 || $s >= 1} { error "fit_bias: area exponent $s out of (0, 1)" }
    set k [expr {($s*(1 + $x) - 1)/(1 - $s)}]
    say [format "finger at code 16: IC %.4f mA (array %.4f mA), IB %.4f uA (beta %.0f), Rb %.1f kohm, Vt %.3f mV" \
             [expr {1e3*$ic0}] [expr {$iq16/$N}] [expr {1e6*$ib0}] [expr {$ic0/$ib0}] [expr {$rb0/1e3}] [expr {1e3*$vt}]]
    say [format "x %.3f (1/(1+x) %.4f); area exponent s %.4f simulated; k %+.3f; feed drop y %.3f (%.2f mV)" \
             $x [expr {1.0/(1 + $x)}] $s $k $y [expr {1e3*$y*$vt}]]
    say [format "law check: node transconductance Vt dlnIC/dV %.4f, law %.4f (%+.2f %%); Rb exponent %.4f, law %.4f (%+.2f %%)" \
             $g [expr {1.0/(1 + $x + $k)}] [expr {100*($g*(1 + $x + $k) - 1)}] \
             $sr [expr {-$x/(1 + $x + $k)}] [expr {100*($sr/(-$x/(1 + $x + $k)) - 1)}]]
    foreach {t a} {a08 0.8 a12 1.2} {
        set sim [expr {[dict get $f ic_$t]/$ic0}]
        set pred [law $a 1.0 $x $k 0.0]
        say [format "law check: area %.1f: IC ratio %.5f simulated, %.5f law (%+.3f %%), %.5f by area^(1/(1+x)) (%+.3f %%)" \
                 $a $sim $pred [expr {100*($sim/$pred - 1)}] [expr {pow($a, 1.0/(1 + $x))}] \
                 [expr {100*($sim/pow($a, 1.0/(1 + $x)) - 1)}]]
    }

    # 3. The comparator's trip and its offset in current
    lassign [cmp_trip] ithr rs irefu
    set sig_cmp [expr {$cmp_offset_mv*1e-3/($rs*$ithr*1e-3)}]
    say [format "comparator: trip %.4f mA at IREF %.3f uA (design 4.8333 mA: %+.3f %%), Rs %.3f ohm; offset %.3f mV / (Rs x trip) = %.4f %% of the trip" \
             $ithr $irefu [expr {100*($ithr/4.83333 - 1)}] $rs $cmp_offset_mv [expr {100*$sig_cmp}]]
    # 3b. What the comparator resolves in the two cycles before the logic samples it
    set delays [cmp_delays $ithr {0.0005 0.001 0.002 0.004 0.008}]
    set h50 [dict get $search h50]
    set window [expr {2*20e-9 - $h50}]
    set ov_hold [resolve $delays $window]
    foreach d $delays {
        lassign $d ov f r
        say [format "comparator alone, %.2f %% short of and past the trip after a code beyond it: falls in %.1f ns, rises in %.1f ns" \
                 [expr {100*$ov}] [expr {1e9*$f}] [expr {1e9*$r}]]
    }
    say [format "replica's half response to a 4-code step %.1f ns; window for the comparator 40 ns less that, %.1f ns: it resolves %.3f %% (ov_hold)" \
             [expr {1e9*$h50}] [expr {1e9*$window}] [expr {100*$ov_hold}]]
    say [format "the reset code's (N/Nr) Irep against the trip: %+.2f %% (Iq before calibration %+.2f %% of 24 mA)" \
             [expr {100*($ir16/($N/double($NR))/$ithr - 1)}] [expr {100*($ir16/24.0 - 1)}]]

    return [dict create iq16_ma $iq16 iq_step [expr {$qb/$iq16}] ir16_ma $ir16 ir_step [expr {$rb/$ir16}] \
                x16 $x kappa16 $k y16 $y ithr_ma $ithr sig_cmp $sig_cmp ov_hold $ov_hold \
                s16 $s rb_kohm [expr {$rb0/1e3}] beta [expr {$ic0/$ib0}] rs_ohm $rs dac16_ua $dac16]
}

# The parameters as a row of bias_loop.sv's corner table
proc fit_bias::row {p} {
    return [format "row(%.4f, %.4e, %.4f, %.4e, %.4f, %.4f, %.4f, %.4f, %.3e, %.2e);" \
                {*}[lmap n [set [namespace current]::names] {dict get $p $n}]]
}

# Calibration of the model over seeds first .. first+n-1 at these
# parameters: compiles model/cal_seeds.sv into the run folder, runs it as
# corner fit (every parameter from p) and returns the dict of its line
# (track_sigma_pct, iq_after_sigma_pct, iq_after_worst_pct, worst_seed,
# ...). The CSV stays in the run folder as cal_seeds_fit.csv.
proc fit_bias::seeds {p n {first 1}} {
    variable root
    variable names
    set dir $bench::dir
    set vvp [file join $dir cal_seeds.vvp]
    exec iverilog -g2012 -s cal_seeds -o $vvp [file join $root model cal_seeds.sv] \
        [file join $root model bias_loop.sv] [file join $root rtl pa_cal.sv] 2>@1
    set args [list +corners=fit +seeds=$n +first=$first +csv=$dir]
    foreach k $names { lappend args "+$k=[dict get $p $k]" }
    set out [exec vvp -n $vvp {*}$args 2>@1]
    if {![regexp -line {^cal_seeds fit (.*)$} $out -> fields]} { error "fit_bias: no line from cal_seeds: $out" }
    if {[llength $fields] % 2} { error "fit_bias: unparsed line from cal_seeds: $fields" }
    set r [dict create {*}$fields]
    foreach k {seeds track_sigma_pct iq_before_sigma_pct iq_before_worst_pct iq_after_mean_pct iq_after_sigma_pct
               iq_after_worst_pct cal_err_count over_limit_count past_half_count step_worst} {
        if {![dict exists $r $k] || ![finite [dict get $r $k]]} { error "fit_bias: no $k from cal_seeds" }
    }
    if {[dict get $r seeds] != $n} { error "fit_bias: cal_seeds ran [dict get $r seeds] seeds, want $n" }
    return $r
}
