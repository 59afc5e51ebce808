# Driven transient
#
# One driven run of the whole amplifier at a held code, from its operating
# point: 73 GHz of available power Pin from a 50 ohm source into rfin,
# 50 ohm at rfout. `source` it after scripts/bench.tcl (bench::init done)
# and scripts/compress.tcl; everything lives in namespace drive.
#
# Settings (tool notes, ngspice): gear with a 0.2 ps maximum step and
# reltol 1e-4 is converged at 73 GHz; the check setting is 0.1 ps and
# reltol 1e-5. Both ask for KLU in their decks (2.6 times less CPU than
# Sparse 1.3, the sign-off's default, the waveform the same to 1e-11 A).
# Where KLU finds no operating point (fast_hot; reltol 1e-5), drive::simulate
# gives it Sparse's. Each run's log must name the solver used and show an
# operating point that converged: ngspice turns a failed one into a
# transient one ('Transient op started') and runs on from a state that is
# not the calibrated bias.
# Both write the waveform linearised on a 1 ps grid: the tran's step sets
# its first step, and at 0.25 ps or below the first time point fails
# ('timestep too small' at a replica CE, whose cascode is off in run mode).
# Saved: v(rfout), the three supplies' currents (drawn current positive)
# and vdd*(I(VCC) + I(VCCPA)) + vlogic*I(VDDL); optionally probes, each a
# name and an ngspice expression of saved vectors.

namespace eval drive {
    variable f0 73e9
    variable rs 50.0
    variable grid 1p
    # setting: maximum step, reltol, more options
    variable settings {normal {0.2p 1e-4 klu} check {0.1p 1e-5 klu}}
    # 0 once KLU has found no operating point in this bench (its corner),
    # even from the nodeset of Sparse's operating point
    variable klu_ok 1
    variable nodeset ""
    variable op_iq ""
}

# drive::run NAME CODE PIN STOP ?option value ...?
# Runs deck NAME (in the bench's run folder) to STOP (s) at Pin dBm and
# returns drive::measure's dict over the window of whole cycles that ends
# at STOP, with pin_dbm, gain_db, setting, stop and file added, and under
# `op` the currents, P_DC and probes at the operating point (t = 0). Options:
#   -setting normal|check   the solver's setting (normal)
#   -cycles N               the window, in carrier cycles (73: 1 ns)
#   -also {T2 ...}          more windows of the same length, ending at each
#                           T2; their dicts under key `also`, by T2
#   -save {VECTOR ...}      more vectors to save (nodes, device currents)
#   -probe {NAME EXPR ...}  columns computed from saved vectors; each gets
#                           its mean, least and largest value
#   -kick NODE              10 fC into NODE at 1 ns (1 mA for 10 ps)
#   -keep 0|1               keep the waveform file (0: deleted once read)
#   -params TEXT            the top's parameters (bench::held_deck)
proc drive::run {name code pin stop args} {
    variable f0
    variable rs
    variable grid
    variable settings
    set o [dict merge {-setting normal -cycles 73 -also {} -save {} -probe {} -kick "" -keep 0 -params ""} $args]
    dict for {k v} $o {
        if {$k ni {-setting -cycles -also -save -probe -kick -keep -params}} { error "drive::run: unknown option $k" }
    }
    set setting [dict get $o -setting]
    if {![dict exists $settings $setting]} { error "drive::run: unknown setting $setting" }
    lassign [dict get $settings $setting] tmax reltol solver
    set vs [compress::source_peak $pin $rs]
    set data [file join $bench::dir $name.txt]
    set kick ""
    if {[dict get $o -kick] ne ""} {
        set kick "ikick 0 [dict get $o -kick] pulse(0 1m 1n 1p 1p 9p 1)"
    }
    set lets {}
    set cols {v(rfout) ivcc ivccpa ivddl pdc}
    foreach {pname expr} [dict get $o -probe] {
        append lets "let $pname = $expr\n"
        lappend cols $pname
    }
    set deck "[bench::held_deck "drive: $name, Pin $pin dBm, $setting" $code [dict get $o -params]]
vrf rfsrc 0 sin(0 [format %.6g $vs] $f0)
rsrc rfsrc rfin $rs
rload rfout 0 $rs
$kick
@NODESET@
.option method=gear reltol=$reltol @SOLVER@
.csparam drv_vdd={vdd}
.csparam drv_vlogic={vlogic}
.control
set num_threads=1
save v(rfout) i(vvcc) i(vvccpa) i(vvddl) [join [dict get $o -save]]
tran $grid $stop 0 $tmax
rusage all
linearize
let ivcc = -i(vvcc)
let ivccpa = -i(vvccpa)
let ivddl = -i(vvddl)
let pdc = drv_vdd*(ivcc + ivccpa) + drv_vlogic*ivddl
$lets
set wr_singlescale
set wr_vecnames
wrdata $data [join $cols]
.endc
.end"
    set run [simulate $name $deck $solver]
    set w [compress::read $data]
    set cycles [dict get $o -cycles]
    set probes [dict keys [dict get $o -probe]]
    set m [measure $w $stop $cycles $probes]
    dict set m pin_dbm $pin
    dict set m gain_db [expr {[dict get $m pout_dbm] - $pin}]
    dict set m setting $setting
    dict set m stop $stop
    dict set m file $data
    dict set m op_route [dict get $run op_route]
    dict set m cpu_s [dict get $run cpu_s]
    dict set m solver [dict get $run solver]
    set op {}
    set pairs {i_vcc ivcc i_vccpa ivccpa i_vddl ivddl pdc_w pdc}
    foreach p $probes { lappend pairs $p $p }
    foreach {key col} $pairs {
        dict set op $key [lindex [dict get $w $col] 0]
    }
    dict set m op $op
    variable op_iq
    if {$op_iq ne "" && abs([dict get $op i_vccpa]/$op_iq - 1) > 1e-3} {
        error [format "drive: %s started from a cell current of %.4f mA, Sparse's operating point has %.4f mA" \
                   $name [expr {1e3*[dict get $op i_vccpa]}] [expr {1e3*$op_iq}]]
    }
    dict set m also {}
    foreach t2 [dict get $o -also] {
        set a [measure $w $t2 $cycles $probes]
        dict set a gain_db [expr {[dict get $a pout_dbm] - $pin}]
        dict set m also $t2 $a
    }
    if {![dict get $o -keep]} { file delete $data }
    return $m
}

# drive::kick_setting VS
# The seeded kick's setting at source amplitude VS (0: idle): {options
# line, maximum step, grid read}. Under drive the large-signal setting
# (gear, 0.2 ps, reltol 1e-4), read on 0.1 ps, where no harmonic of the
# carrier folds into the band (scripts/tone.tcl); idle the kick is a small
# signal, 1 ps at the default tolerance serves, and with no carrier 1 ps is
# read. The options line keeps @SOLVER@ for drive::simulate.
proc drive::kick_setting {vs} {
    if {$vs > 0} {
        return [list ".option method=gear reltol=1e-4 @SOLVER@" 0.2p 0.1e-12]
    }
    return [list ".option method=gear @SOLVER@" 1p 1e-12]
}

# drive::simulate NAME DECK SOLVER
# Runs DECK (its solver option @SOLVER@, its .nodeset line @NODESET@) as
# NAME.sp in the run folder and returns drive::check_log's dict with the
# solver used. Where KLU finds no operating point (fast_hot: its first
# matrix is singular at the mirror's qc, and every gmin and source step
# fails, in 3 s), Sparse 1.3 finds it alone (drive::sparse_op), and KLU
# runs again from a .nodeset of the CE bias rail brf at Sparse's value;
# that finds the same operating point (fast_hot: 23.823 mA both ways) for
# half Sparse's CPU. The nodeset then serves the bench's later runs, and
# each run's operating point must match Sparse's cell current to 0.1 %.
# Where KLU fails even so, the run and the bench's later ones go to
# Sparse. A failed KLU log is kept as NAME_klu.log.
proc drive::simulate {name deck solver} {
    variable klu_ok
    variable nodeset
    if {$solver eq "klu" && !$klu_ok} { set solver sparse }
    set line [expr {$solver eq "klu" ? $nodeset : ""}]
    # KLU gets 1e12 ohm from every node to ground (rshunt: 2 pA at 2 V):
    # without it its operating point at reltol 1e-4 met a singular matrix at
    # tt and fast_cold once the damper and the base tree's odd-mode strap
    # were in, and the run fell back to Sparse at 2.6 times the CPU
    set opt [expr {$solver eq "klu" ? "klu rshunt=1e12" : $solver}]
    set text [string map [list @SOLVER@ $opt @NODESET@ $line] $deck]
    if {![catch {bench::ngspice $name $text} log]} {
        return [dict merge [check_log $log $solver] [dict create solver $solver]]
    }
    set err $log
    set logfile [file join $bench::dir $name.log]
    if {$solver ne "klu" || ![file exists $logfile]} { error $err }
    set f [open $logfile]; set log [read $f]; close $f
    if {![regexp -line {^(Note: )?\s*Transient op started} $log]} { error $err }
    file rename -force $logfile [file join $bench::dir ${name}_klu.log]
    if {$nodeset eq ""} {
        lassign [sparse_op $name $deck] brf iq
        set nodeset [format ".nodeset v(xdut.brf)=%.10g" $brf]
        variable op_iq $iq
        puts [format "* %s: KLU found no operating point; Sparse 1.3 finds brf %.6f V, cell %.4f mA: KLU again from that nodeset" \
                  $name $brf [expr {1e3*$iq}]]
        return [simulate $name $deck klu]
    }
    set klu_ok 0
    puts "* $name: KLU found no operating point even from the nodeset; this run and the bench's later ones use Sparse 1.3"
    return [simulate $name $deck sparse]
}

# drive::sparse_op NAME DECK
# The operating point of DECK's circuit under Sparse 1.3, run as
# NAME_op.sp: {brf cell_current}.
proc drive::sparse_op {name deck} {
    set deck [string map {@NODESET@ ""} $deck]
    set k [string first "\n.option method=gear" $deck]
    if {$k < 0} { error "drive: no options line in the deck of $name" }
    set text "[string range $deck 0 $k].option method=gear reltol=1e-4 sparse
.control
set num_threads=1
op
rusage all
print v(xdut.brf) i(vvccpa)
.endc
.end"
    set log [bench::ngspice ${name}_op $text]
    check_log $log sparse
    if {![regexp -line {^\s*v\(xdut\.brf\)\s*=\s*(\S+)} $log -> brf] || ![string is double -strict $brf]} {
        error "drive: the operating point of $name gives no v(xdut.brf)"
    }
    if {![regexp -line {^\s*i\(vvccpa\)\s*=\s*(\S+)} $log -> i] || ![string is double -strict $i]} {
        error "drive: the operating point of $name gives no i(vvccpa)"
    }
    return [list $brf [expr {-$i}]]
}

# drive::check_log LOG SOLVER
# What a driven run's ngspice output says of itself: {op_route ROUTE
# cpu_s SECONDS}, ROUTE the way its operating point converged (direct,
# gmin or source stepping) and SECONDS the analysis time that `rusage
# totaltime` prints. An error where the log names no solver or another
# than SOLVER (klu or sparse), where the operating point did not converge
# (ngspice's transient op) or was skipped, or where the time is missing.
proc drive::check_log {log solver} {
    set want [dict get {klu KLU sparse {SPARSE 1.3}} $solver]
    if {![regexp -line {^\s*Using (.+) as Direct Linear Solver} $log -> used]} {
        error "drive: the log names no linear solver"
    }
    if {$used ne $want} { error "drive: the run used $used, not $want" }
    if {[regexp -line {^(Note: )?\s*Transient op started} $log]} {
        error "drive: no operating point under $want (ngspice fell back to a transient op)"
    }
    if {[regexp -line {skipped by 'uic'} $log]} { error "drive: the operating point was skipped (uic)" }
    set route direct
    foreach {pattern name} {{Dynamic gmin stepping completed} gmin {True gmin stepping completed} gmin
                            {spice3 gmin stepping completed} gmin {Source stepping completed} source} {
        if {[regexp -line "^(Note: )?\\s*$pattern" $log]} { set route $name }
    }
    if {![regexp -line {^\s*Total analysis time \(seconds\) = (\S+)} $log -> cpu] || ![string is double -strict $cpu]} {
        error "drive: the log gives no analysis time"
    }
    return [dict create op_route $route cpu_s $cpu]
}

# drive::measure WAVES T2 CYCLES ?PROBES?
# Over the CYCLES whole carrier cycles that end at T2: pout_dbm (the
# fundamental at rfout into 50 ohm), the rails' mean currents i_vcc,
# i_vccpa, i_vddl (A), their power pdc_w (W), t1 and t2, and for each
# probe named a dict {mean least largest} under its name.
proc drive::measure {w t2 cycles {probes {}}} {
    variable f0
    variable rs
    set t [dict get $w time]
    set m [dict create t1 [expr {$t2 - $cycles/$f0}] t2 $t2]
    dict set m pout_dbm [compress::pout_dbm $t [dict get $w v(rfout)] $f0 $t2 $cycles $rs]
    foreach {key col} {i_vcc ivcc i_vccpa ivccpa i_vddl ivddl pdc_w pdc} {
        dict set m $key [compress::mean $t [dict get $w $col] $f0 $t2 $cycles]
    }
    foreach p $probes {
        set v [dict get $w $p]
        lassign [compress::extremes $t $v $f0 $t2 $cycles] lo hi
        dict set m $p [dict create mean [compress::mean $t $v $f0 $t2 $cycles] least $lo largest $hi]
    }
    return $m
}
