# Model fit
#
# Fits the real-number model (model/pa_env.sv) at one corner from runs of
# the amplifier as the sign-off netlists it (the extracted core), runs the
# model in Icarus, and returns its figures. `source` it from the project's
# root inside a command bench, after scripts/bench.tcl and bench::init.
#
# What is simulated, and what each run gives the model:
#   op      the amplifier at the calibrated code, run mode: the rails'
#           currents, the manifold, CB rail and one power finger's base,
#           base current, collector-emitter voltage and temperature rise
#           and S21 at 73 GHz; at two more codes, S21's phase against Iq
#   zc      the collectors' load: equal AC currents into the four segments'
#           taps give the tap voltage and the output voltage per ampere
#   zb      one finger's base node behind its ballast, driven by a small AC
#           current: the capacitance of the slow bias state
#   family  the core's DC currents with every power finger's base forced
#           behind its ballast (design review R9: RF does not see Rb),
#           isothermal, over base and collector voltage, at the corner's
#           temperature and 10 K above
#   heat    the same core, self-heating on, after a 2 mV base step: the
#           thermal time constant
# Any run that fails, any figure it does not print, is an error.

namespace eval model {
    variable root [pwd]
    # carrier, and the temperature step of the second family
    variable f0 73e9
    variable dtstep 10.0
    # model sweep: Pin from -20 to +16 dBm available, each from the
    # operating point; settled figures at 60 ns
    variable pin_lo -20.0
    variable pin_hi 16.0
    variable pin_step 0.5
    variable t_settle 60e-9
}

# The corner's temperature and supply, from the sign-off's header.
proc model::corner_of_header {} {
    set f [open $bench::header]; set text [read $f]; close $f
    if {![regexp -line {^\.temp\s+(\S+)} $text -> temp]} { error "model: no .temp in the header" }
    if {![regexp -line {vdd=([0-9.eE+-]+)} $text -> vdd]} { error "model: no vdd in the header" }
    if {![regexp -line {vlogic=([0-9.eE+-]+)} $text -> vlogic]} { error "model: no vlogic in the header" }
    return [list $temp $vdd $vlogic]
}

# The lines of one .subckt of the netlist simulated.
proc model::subckt_lines {name} {
    set f [open $bench::netlist]; set text [read $f]; close $f
    set out {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $line]} { set inside 1 }
        if {$inside} { lappend out $line }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} break
    }
    if {![llength $out]} { error "model: no subckt $name in the netlist" }
    return $out
}

# One power finger of pa_cell: {ce base} names, the CE device whose base
# node reaches brf through an rhigh ballast and whose collector is a CB
# device's emitter.
proc model::power_finger {} {
    set lines [subckt_lines pa_cell]
    set ballast {}
    foreach line $lines {
        if {[string equal -nocase [lindex $line 4] rhigh]} {
            lassign $line n a b
            if {$b eq "brf"} { lappend ballast $a }
            if {$a eq "brf"} { lappend ballast $b }
        }
    }
    set mids {}
    foreach line $lines {
        if {[string equal -nocase [lindex $line 5] npn13g2] && [lindex $line 1] eq "cout"} { lappend mids [lindex $line 3] }
    }
    foreach line $lines {
        if {[string equal -nocase [lindex $line 5] npn13g2]} {
            lassign $line n c b
            if {[lsearch -exact $ballast $b] >= 0 && [lsearch -exact $mids $c] >= 0} {
                return [list [string tolower $n] [string tolower $b] [string tolower $c] [llength $ballast]]
            }
        }
    }
    error "model: no power finger found in pa_cell"
}

# The number printed as `name = re,im` (a complex print) in a run's output.
proc model::cvalue {out name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*,\\s*(\\S+)" $out -> re im]} {
        error "model: no complex value of $name"
    }
    return [list $re $im]
}

# ---- 1. operating point and S21 at 73 GHz ----
proc model::op_sp {code {tag ""}} {
    variable f0
    lassign [power_finger] ce base mid
    set q "q.xdut.xcore.xs1.$ce.qnpn13g2"
    set deck "[bench::held_deck "model: operating point and S21 at 73 GHz" $code]
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
@OPTION@
.control
set num_threads=1
op
let iq = -i(vvccpa)
let icc = -i(vvcc)
let idl = -i(vvddl)
let vbrf = v(xdut.brf)
let vcbv = v(xdut.vcb)
let vtap = v(xdut.xcore.c1)
let vbase = v(xdut.xcore.xs1.$base)
let vmid = v(xdut.xcore.xs1.$mid)
let ibf = @$q\[ib\]
let icf = @$q\[ic\]
let dtf = v(xdut.xcore.xs1.$ce.t)
print iq icc idl vbrf vcbv vtap vbase vmid ibf icf dtf
sp lin 3 [expr {$f0 - 1e9}] [expr {$f0 + 1e9}]
let s21c = S_2_1\[1\]
print s21c
.endc
.end"
    # Try the plain deck first, then with rshunt: 1e12 ohm from every node
    # to ground (2 pA at 2 V). At code 10 each found an operating point
    # where the other failed every stepping: plain at tt, rshunt at fast_hot.
    if {[catch {bench::ngspice model_op$tag [string map {@OPTION@ ""} $deck]} out]} {
        puts "* model_op$tag: no operating point; again with rshunt=1e12"
        set out [bench::ngspice model_op${tag}_rshunt \
            [string map {@OPTION@ ".option rshunt=1e12"} $deck]]
    }
    set r {}
    foreach k {iq icc idl vbrf vcbv vtap vbase vmid ibf icf dtf} { dict set r $k [bench::value $out $k] }
    dict set r s21 [cvalue $out s21c]
    return $r
}

# ---- 2. the collectors' load at 73 GHz ----
# Equal AC currents into the four segments' collector taps (the even mode
# that the drive excites), both RF ports in 50 ohm: the tap voltage per
# ampere of the whole core's current (zc, complex) and the voltage at
# rfout per ampere (zt, complex).
proc model::collector_load {code} {
    variable f0
    set deck "[bench::held_deck "model: the collectors' load" $code]
rsrc rfin 0 50
rload rfout 0 50
iinj1 0 xdut.xcore.c1 dc 0 ac 0.25
iinj2 0 xdut.xcore.c2 dc 0 ac 0.25
iinj3 0 xdut.xcore.c3 dc 0 ac 0.25
iinj4 0 xdut.xcore.c4 dc 0 ac 0.25
.control
set num_threads=1
ac lin 1 $f0 $f0
let zcc = v(xdut.xcore.c1)
let ztc = v(rfout)
print zcc ztc
.endc
.end"
    set out [bench::ngspice model_zc $deck]
    return [list [cvalue $out zcc] [cvalue $out ztc]]
}

# ---- the manifold's feed ----
# A small AC current into the manifold brf at 16 MHz, where the bias state
# moves (its time constant is about 10 ns): the resistance that the base
# currents' rise under drive sees.
proc model::feed_r {code} {
    set deck "[bench::held_deck "model: the manifold's feed" $code]
rsrc rfin 0 50
rload rfout 0 50
iinj 0 xdut.brf dc 0 ac 1
.control
set num_threads=1
ac lin 1 16e6 16e6
let zf = v(xdut.brf)
print zf
.endc
.end"
    set out [bench::ngspice model_zf $deck]
    return [lindex [cvalue $out zf] 0]
}

# ---- 3. the base node behind one ballast ----
# A small AC current into one finger's base node. Above the thermal and RC
# corners the node is its capacitance alone: C from |Z| at 300 MHz to
# 1 GHz (their spread is the residual); R is read at 100 kHz for the record.
proc model::base_rc {code} {
    lassign [power_finger] ce base
    set data [file join $bench::dir model_zb.txt]
    set deck "[bench::held_deck "model: the base node behind one ballast" $code]
rsrc rfin 0 50
rload rfout 0 50
iinj 0 xdut.xcore.xs1.$base dc 0 ac 1
.control
set num_threads=1
ac dec 20 1e5 1e10
let zm = mag(v(xdut.xcore.xs1.$base))
set wr_singlescale
wrdata $data zm
.endc
.end"
    bench::ngspice model_zb $deck
    set pts {}
    set f [open $data]
    while {[gets $f line] >= 0} {
        if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]} { lappend pts $line }
    }
    close $f
    if {[llength $pts] < 50} { error "model: base node sweep has [llength $pts] points" }
    set r0 [lindex $pts 0 1]
    set cs {}
    foreach p $pts {
        lassign $p fr zm
        if {$fr >= 3e8 && $fr <= 1e9} { lappend cs [expr {1.0/(2*acos(-1)*$fr*$zm)}] }
    }
    if {[llength $cs] < 5} { error "model: too few points from 300 MHz to 1 GHz" }
    set c [expr {([tcl::mathop::+ {*}$cs])/[llength $cs]}]
    set spread [expr {([tcl::mathfunc::max {*}$cs] - [tcl::mathfunc::min {*}$cs])/$c}]
    return [list $r0 $c $spread]
}

# The core alone for the DC runs: every power finger's ballast shorted, so
# that the base source forces the bases behind it; npn13G2 with
# self-heating off (heat 0) or on, and dtemp {dtf}.
proc model::forced_core {heat} {
    set out {}
    set inside 0
    set f [open $bench::netlist]; set text [read $f]; close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { set inside [string equal -nocase $name pa_cell] }
        if {$inside && [string equal -nocase [lindex $line 4] rhigh] && "brf" in [lrange $line 1 2]} {
            set line "R[lindex $line 0] [lindex $line 1] [lindex $line 2] 1m"
        }
        if {[string equal -nocase [lindex $line 5] npn13g2]} {
            append line " selft=$heat dtemp={dtf}"
        }
        lappend out $line
    }
    return [join $out \n]
}

# The forced core's sources: base vbb (its value or waveform vb), cout at
# vdd, the CB rail at vcb, the replica and Qref off.
proc model::forced_rig {vcb vb} {
    return "xcore brf brep vcb vcbr cout crep qb qc 0 pa_core
vbb brf 0 $vb
vco cout 0 {vdd}
vcbs vcb 0 $vcb
vrep brep 0 0
vcbrs vcbr 0 0
vcrep crep 0 {vdd}
vqb qb 0 0
vqc qc 0 {vdd}"
}

# ---- 4. the DC family ----
# Collector current into cout and base current out of brf over a grid of
# base voltage vb (forced behind the ballasts) and collector voltage vc, the
# CB rail at its operating value, the replica and Qref off. Writes
# family_<dt>.txt with lines "vb vc ic ib" for dtemp 0 and dtstep.
proc model::family {vcb vb_lo vb_hi nvb vc_lo vc_hi nvc} {
    variable root
    variable dtstep
    set files {}
    foreach dt [list 0 $dtstep] {
        set data [file join $bench::dir model_family_$dt.txt]
        set svb [expr {($vb_hi - $vb_lo)/($nvb - 1)}]
        set svc [expr {($vc_hi - $vc_lo)/($nvc - 1)}]
        set deck "eband_pa model: DC family, bases forced behind the ballasts, dtemp $dt
.include \"$bench::header\"
[forced_core 0]
.param dtf=$dt
.include $root/spice/coil.spice
.include $root/spice/pa_core.spice
[forced_rig $vcb 0.9]
.control
set num_threads=1
dc vbb $vb_lo [expr {$vb_hi + 0.5*$svb}] $svb vco $vc_lo [expr {$vc_hi + 0.5*$svc}] $svc
let ic = -i(vco)
let ib = -i(vbb)
let vbv = v(brf)
let vcv = v(cout)
set wr_singlescale
wrdata $data vbv vcv ic ib
.endc
.end"
        bench::ngspice model_family_$dt $deck
        lappend files $data
    }
    return $files
}

# Read a family file into a dict: vb list, vc list, ic and ib as flat
# lists in vc-major order (index = ivc * nvb + ivb).
proc model::read_family {file nvb nvc} {
    set f [open $file]
    set rows {}
    while {[gets $f line] >= 0} {
        if {[llength $line] == 5 && [string is double -strict [lindex $line 0]]} {
            lappend rows [lrange $line 1 4]
        }
    }
    close $f
    if {[llength $rows] != $nvb * $nvc} { error "model: $file has [llength $rows] points, want [expr {$nvb*$nvc}]" }
    return $rows
}

# ---- 5. the thermal time constant ----
# The forced core with self-heating, cout at vdd, a 2 mV base step at 1 ns:
# the collector current's slow part is the thermal state. Fits
# I(t) = I_inf - (I_inf - I_1) exp(-(t - t1)/tau) through 1.2 ns, 1.2 ns +
# tau-ish and 80 ns; returns {tau residual}.
proc model::thermal_tau {vcb vb0} {
    variable root
    set data [file join $bench::dir model_heat.txt]
    set deck "eband_pa model: thermal step
.include \"$bench::header\"
[forced_core 1]
.param dtf=0
.include $root/spice/coil.spice
.include $root/spice/pa_core.spice
[forced_rig $vcb "pwl(0 $vb0 1n $vb0 1.01n [expr {$vb0 + 0.002}])"]
.control
set num_threads=1
tran 10p 80n 0 20p
let ic = -i(vco)
linearize ic
set wr_singlescale
wrdata $data ic
.endc
.end"
    bench::ngspice model_heat $deck
    set t {}; set i {}
    set f [open $data]
    while {[gets $f line] >= 0} {
        if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]} {
            lappend t [lindex $line 0]; lappend i [lindex $line 1]
        }
    }
    close $f
    # Read the current after the electrical step has settled and at the end
    set n [llength $t]
    set i1 {}
    for {set k 0} {$k < $n} {incr k} { if {[lindex $t $k] >= 1.5e-9} { set k1 $k; set i1 [lindex $i $k]; break } }
    set iinf [lindex $i end]
    if {$i1 eq "" || abs($iinf - $i1) < 1e-9} { error "model: the thermal step shows no slow part" }
    # Fit tau by least squares on log((I_inf - I)/(I_inf - I_1)) over the part above 5 %
    set sx 0; set sy 0; set sxx 0; set sxy 0; set m 0
    for {set k $k1} {$k < $n} {incr k} {
        set y [expr {([lindex $i $k] - $iinf)/($i1 - $iinf)}]
        if {$y < 0.05} break
        set x [expr {[lindex $t $k] - [lindex $t $k1]}]
        set ly [expr {log($y)}]
        set sx [expr {$sx+$x}]; set sy [expr {$sy+$ly}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$ly}]; incr m
    }
    if {$m < 10} { error "model: too few points in the thermal step ($m)" }
    set slope [expr {($m*$sxy - $sx*$sy)/($m*$sxx - $sx*$sx)}]
    set icpt [expr {($sy - $slope*$sx)/$m}]
    set tau [expr {-1.0/$slope}]
    set worst 0.0
    for {set k $k1} {$k < $n} {incr k} {
        set x [expr {[lindex $t $k] - [lindex $t $k1]}]
        set fit [expr {$iinf + ($i1 - $iinf)*exp($icpt - $x/$tau)}]
        set worst [expr {max($worst, abs([lindex $i $k] - $fit)/abs($i1 - $iinf))}]
    }
    return [list $tau $worst]
}

# The base voltage at which the family's collector current is i, at the
# collector voltage vc (interpolated between grid lines); rows as read.
proc model::vb_at {rows nvb nvc vc i} {
    set vcs {}
    for {set j 0} {$j < $nvc} {incr j} { lappend vcs [lindex $rows [expr {$j*$nvb}] 1] }
    set j 0
    while {$j < $nvc - 2 && [lindex $vcs [expr {$j+1}]] < $vc} { incr j }
    set fy [expr {($vc - [lindex $vcs $j])/([lindex $vcs [expr {$j+1}]] - [lindex $vcs $j])}]
    set out {}
    foreach jj [list $j [expr {$j+1}]] {
        set v ""
        for {set k 1} {$k < $nvb} {incr k} {
            lassign [lindex $rows [expr {$jj*$nvb + $k - 1}]] va - ia
            lassign [lindex $rows [expr {$jj*$nvb + $k}]] vb - ib
            if {$ia < $i && $ib >= $i} {
                set v [expr {$va + ($vb - $va)*(log($i) - log($ia))/(log($ib) - log($ia))}]
                break
            }
        }
        if {$v eq ""} { error "model: the family does not reach [expr {$i*1e3}] mA at vc $vc" }
        lappend out $v
    }
    return [expr {(1-$fy)*[lindex $out 0] + $fy*[lindex $out 1]}]
}

# The family's collector current and its slope in vb at (vb, vc).
proc model::ic_at {rows nvb nvc vb vc} {
    set vb0 [lindex $rows 0 0]; set dvb [expr {[lindex $rows 1 0] - $vb0}]
    set vc0 [lindex $rows 0 1]; set dvc [expr {[lindex $rows $nvb 1] - $vc0}]
    set x [expr {($vb - $vb0)/$dvb}]; set y [expr {($vc - $vc0)/$dvc}]
    set i [expr {min(max(int(floor($x)), 0), $nvb - 2)}]; set fx [expr {$x - $i}]
    set j [expr {min(max(int(floor($y)), 0), $nvc - 2)}]; set fy [expr {$y - $j}]
    set k [expr {$j*$nvb + $i}]
    foreach n {a b c d} kk [list $k [expr {$k+1}] [expr {$k+$nvb}] [expr {$k+$nvb+1}]] {
        set $n [lindex $rows $kk 2]
    }
    set ic [expr {(1-$fy)*((1-$fx)*$a + $fx*$b) + $fy*((1-$fx)*$c + $fx*$d)}]
    set gm [expr {((1-$fy)*($b - $a) + $fy*($d - $c))/$dvb}]
    return [list $ic $gm]
}

# ---- the fit ----
# Runs every simulation at this corner and code, writes model_params.txt
# and model_family.txt in the run folder, and returns {params residuals}.
proc model::fit {code} {
    variable dtstep
    lassign [corner_of_header] temp vdd vlogic
    lassign [power_finger] ce base mid nballast
    set pi [expr {acos(-1)}]
    set op [op_sp $code]
    dict with op {}
    # S21's phase against Iq, from two more codes
    set ampm_pts {}
    foreach c [list [expr {$code - 6}] $code [expr {$code + 6}]] {
        if {$c == $code} { set o $op } else { set o [op_sp $c _$c] }
        lassign [dict get $o s21] re im
        lappend ampm_pts [list [dict get $o iq] [expr {atan2($im, $re)*180/$pi}] [expr {20*log10(hypot($re, $im))}]]
    }
    lassign [lindex $ampm_pts 0] ia pa
    lassign [lindex $ampm_pts 2] ib pb
    set pa [expr {$pa - 360*round(($pa - [lindex $ampm_pts 1 1])/360.0)}]
    set pb [expr {$pb - 360*round(($pb - [lindex $ampm_pts 1 1])/360.0)}]
    set ampm [expr {($pb - $pa)/($ib - $ia)}]
    set ampm_res [expr {abs([lindex $ampm_pts 1 1] - ($pa + $ampm*([lindex $ampm_pts 1 0] - $ia)))}]
    # loads and the base node
    lassign [collector_load $code] zc zt
    lassign [base_rc $code] rzb cn cn_spread
    # the DC family around the operating point, isothermal
    set nvb 56; set nvc 25
    set vb_lo [expr {$vbase - 0.40}]; set vb_hi [expr {$vbase + 0.15}]
    lassign [family $vcbv $vb_lo $vb_hi $nvb 0.2 5.0 $nvc] f0 f1
    set rows0 [read_family $f0 $nvb $nvc]
    set rows1 [read_family $f1 $nvb $nvc]
    # the taps' DC voltage: vccpa less the feed coil's resistance
    set vc0 $vtap
    # temperature coefficient: base voltage per kelvin at equal current
    set phi [expr {([vb_at $rows0 $nvb $nvc $vc0 $iq] - [vb_at $rows1 $nvb $nvc $vc0 $iq])/$dtstep}]
    set phi_lo [expr {([vb_at $rows0 $nvb $nvc $vc0 [expr {$iq/2}]] - [vb_at $rows1 $nvb $nvc $vc0 [expr {$iq/2}]])/$dtstep}]
    set phi_hi [expr {([vb_at $rows0 $nvb $nvc $vc0 [expr {$iq*2}]] - [vb_at $rows1 $nvb $nvc $vc0 [expr {$iq*2}]])/$dtstep}]
    # anchor: the family at vbase + phi*dT should carry Iq
    set vb_need [expr {[vb_at $rows0 $nvb $nvc $vc0 $iq] - $phi*$dtf}]
    set vb_off [expr {$vb_need - $vbase}]
    lassign [ic_at $rows0 $nvb $nvc $vb_need $vc0] - gm
    # ballast from the operating point, Rb = (V(brf) - vbase)/ib, for the
    # record: the model anchors its own Rb on its family's base current
    set n_f [expr {$iq/$icf}]
    set rb_op [expr {($vbrf - $vbase)/$ibf}]
    set rf [feed_r $code]
    # thermal: Rth from the finger's rise; Cth from the step's time
    # constant, which the electrothermal loop stretches by 1/(1 - G)
    set pf [expr {$icf*$vmid + $ibf*$vbase}]
    set rth [expr {$dtf/$pf}]
    lassign [thermal_tau $vcbv $vb_need] tau_eff tau_res
    set g [expr {$rth*$vmid*($gm/$n_f)*$phi}]
    set cth [expr {$tau_eff*(1 - $g)/$rth}]
    # input: the small-signal gain fixes the base drive per sqrt(W)
    lassign $s21 sr si
    set s21m [expr {hypot($sr, $si)}]
    set ztm [expr {hypot([lindex $zt 0], [lindex $zt 1])}]
    set k_in [expr {$s21m*10.0/($ztm*$gm)}]
        set pdc [expr {$vdd*($iq + $icc) + $vlogic*$idl}]
    set p [dict create n_f $n_f k_in $k_in zc_re [lindex $zc 0] zc_im [lindex $zc 1] \
        zt_mag $ztm s21_db [expr {20*log10($s21m)}] s21_deg [expr {atan2($si, $sr)*180/$pi}] \
        ampm $ampm iq $iq vb_q $vbase dt_q $dtf vc0 $vc0 vce_ce $vmid \
        vf_q $vbrf rf $rf cn $cn phi $phi rth $rth cth $cth \
        pdc_idle $pdc vdd $vdd nvb $nvb nvc $nvc]
    set f [open [file join $bench::dir model_params.txt] w]
    dict for {k v} $p { puts $f "$k $v" }
    close $f
    set f [open [file join $bench::dir model_family.txt] w]
    foreach r $rows0 { puts $f [join $r " "] }
    close $f
    set res [dict create ampm_deg $ampm_res phi_spread_mv_k [expr {1e3*max(abs($phi_lo - $phi), abs($phi_hi - $phi))}] \
        vb_off_mv [expr {1e3*$vb_off}] cn_spread $cn_spread tau_res $tau_res tau_eff_ns [expr {$tau_eff*1e9}] \
        loop_g $g rzb_kohm [expr {$rzb/1e3}] rb_op_kohm [expr {$rb_op/1e3}] rf_ohm $rf ampm_pts $ampm_pts]
    return [list $p $res]
}

# ---- the model run ----
# Compiles model/pa_env.sv with its sweep bench, runs it on the fitted
# parameters, and returns the rows {pin pout phase i0 ib pdc pout_win vb dT}.
proc model::run {win0 win1} {
    variable root
    variable pin_lo
    variable pin_hi
    variable pin_step
    variable t_settle
    set vvp [file join $bench::dir model_sweep.vvp]
    set out [file join $bench::dir model_sweep.txt]
    exec iverilog -g2012 -o $vvp [file join $root model pa_sweep_tb.sv] [file join $root model pa_env.sv]
    set log [exec vvp -n $vvp +params=[file join $bench::dir model_params.txt] \
        +family=[file join $bench::dir model_family.txt] +out=$out \
        +pin_lo=$pin_lo +pin_hi=$pin_hi +pin_step=$pin_step \
        +t_settle=$t_settle +t_win0=$win0 +t_win1=$win1 +dt=100e-12 2>@1]
    set f [open [file join $bench::dir model_sweep.log] w]; puts $f $log; close $f
    if {![regexp {pa_env anchor: vb_off_mv = (\S+), rb_kohm = (\S+), ib_ua = (\S+)} $log -> off rbk ibu]} {
        error "model: the model printed no anchor"
    }
    variable anchor [dict create vb_off_mv $off rb_kohm $rbk ib_ua $ibu]
    set rows {}
    set ended 0
    set f [open $out]
    while {[gets $f line] >= 0} {
        if {$line eq "end"} { set ended 1; break }
        if {[llength $line] != 9} { error "model: unread line in $out: $line" }
        lappend rows $line
    }
    close $f
    if {!$ended || [llength $rows] < 10} { error "model: the sweep did not end ([llength $rows] points)" }
    return $rows
}

# OP1dB, its input power, Psat and PAE at OP1dB from rows {pin pout pdc}
# (dBm, dBm, W); the small-signal gain is the first row's.
proc model::compression {pts} {
    lassign [lindex $pts 0] p0 o0
    set g0 [expr {$o0 - $p0}]
    set psat -Inf
    foreach r $pts { set psat [expr {max($psat, [lindex $r 1])}] }
    for {set k 1} {$k < [llength $pts]} {incr k} {
        lassign [lindex $pts [expr {$k-1}]] pa oa da
        lassign [lindex $pts $k] pb ob db
        set ga [expr {$oa - $pa - $g0}]; set gb [expr {$ob - $pb - $g0}]
        if {$ga > -1.0 && $gb <= -1.0} {
            set u [expr {($ga + 1.0)/($ga - $gb)}]
            set pin [expr {$pa + $u*($pb - $pa)}]
            set pout [expr {$oa + $u*($ob - $oa)}]
            set pdc [expr {$da + $u*($db - $da)}]
            set pae [expr {100.0*(pow(10, ($pout-30)/10.0) - pow(10, ($pin-30)/10.0))/$pdc}]
            return [list $pout $pin $psat $pae $g0]
        }
    }
    error "model: the sweep does not reach 1 dB of compression"
}

# Fit, run and read the model at this corner, at the calibrated code.
# Returns a dict: op1db_dbm pin1db_dbm psat_dbm gain_db pae_op1db_pct, the
# same read over the window [win0, win1] of each power's run (*_win), and
# the fit's parameters and residuals.
proc model::corner {code {win0 12e-9} {win1 13e-9}} {
    lassign [fit $code] p res
    set rows [run $win0 $win1]
    set settled {}; set windowed {}
    foreach r $rows {
        lassign $r pin pout phase i0 ib pdc pwin
        lappend settled [list $pin $pout $pdc]
        lappend windowed [list $pin $pwin $pdc]
    }
    lassign [compression $settled] op1 pin1 psat pae g0
    lassign [compression $windowed] op1w pin1w psatw paew g0w
    variable anchor
    return [dict create op1db_dbm $op1 pin1db_dbm $pin1 psat_dbm $psat gain_db $g0 pae_op1db_pct $pae \
        op1db_win_dbm $op1w pin1db_win_dbm $pin1w params $p residuals $res anchor $anchor rows $rows]
}
