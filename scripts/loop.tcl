# Loop gain by Tian's method
#
# Loop gain and phase margin by Tian's two-injection method
# Tcl 8.6, no package: `source` this file. Everything lives in namespace loop.
#
# Usage
#   1. Break the loop at one point, preferably where the driving side is of
#      low impedance, and put the probe there:
#          append circuit [loop::probe FROM TO]
#      FROM is the driving side (upstream), TO the driven side (downstream);
#      the probe is a zero-volt source from TO to FROM, a current source
#      into TO, both with AC magnitude 0, and two unity VCVS that copy FROM
#      and TO onto nodes of its own (loopfrom, loopto), so that a port of a
#      subcircuit can be either side. Inside a subcircuit, place the lines
#      in its body and give the instance path with -path.
#      Inside a cell's netlist, loop::break_gate CELLS SUBCKT DEV NODE does
#      this for the input of one device: it moves DEV's gate (its second
#      node) from NODE to NODE_sns and puts the probe (FROM NODE, TO
#      NODE_sns) in SUBCKT's body; give -path down to that instance.
#   2. set r [loop::measure CIRCUIT ?options?]
#      CIRCUIT is an ngspice circuit: models, subcircuits, sources, and no
#      .control, .end or analysis. Options:
#        -path P      instance path of the probe, e.g. x1 or x1.x2 (default: top)
#        -dir D       folder for the deck, log and data (default: a new one
#                     under $TMPDIR); D/NAME.sp, D/NAME.log, D/NAME.txt stay
#        -name N      file stem (default loop)
#        -start F -stop F -ppd N   AC sweep, log (default 1e3 1e10 40)
#        -control L   lines put in .control before the analyses (e.g. op)
#        -lag D       the largest lag of T's phase at the lowest frequency
#                     that still reads as negative feedback (default 90;
#                     a sweep that starts past a pole may take up to 135)
#      It returns a dict:
#        pm_deg   phase margin: 180 + phase(T) at the first fall of |T|
#                 through 1, the phase unwrapped from the lowest frequency
#        fc_hz    that crossover frequency
#        t0_db    |T| at the lowest frequency
#        gm_db    gain margin: -|T| in dB where the unwrapped phase first
#                 reaches -180 after fc (Inf when it never does)
#        data     the list {f re(T) im(T)} over the sweep
#      Any ngspice error, missing output, a |T| that never crosses 1, or a
#      phase near 180 deg at the lowest frequency (positive feedback) is an
#      error, never a number. A loop whose |T| crosses 1 more than once is
#      judged at its first crossing only.
#
# Method (Tian, Kolokoltsov and Cao's probe; Middlebrook's general feedback
# theorem). Run 1 injects a voltage in series (the zero-volt source, AC 1):
#     Tv = -v(FROM) / v(TO)
# Run 2 injects a current into TO (AC 1), the series source at AC 0; with
#     ix = i(probe source), the current from TO back towards FROM,
#     iy = 1 - ix, the current into the driven side,
#     Ti = ix / iy
# and the loop gain, exact for a single loop whatever the impedances on
# either side of the break, is
#     T = (Tv Ti - 1) / (Tv + Ti + 2) = (Tv ix - iy) / ((Tv + 2) iy + ix)
# with the sign such that T > 0 at DC for negative feedback; the second
# form is the one computed, since iy is 0 where the driven side is an ideal
# input.

namespace eval loop {
    variable PROBE_V vloopprobe
    variable PROBE_I iloopprobe
}

# loop::probe FROM TO
# The probe's lines for a loop broken between FROM (driving) and TO. One
# probe a circuit; its node names loopfrom and loopto must be free.
proc loop::probe {from to} {
    variable PROBE_V
    variable PROBE_I
    return "$PROBE_V $to $from dc 0 ac 0\n$PROBE_I 0 $to dc 0 ac 0
eloopfrom loopfrom 0 $from 0 1\neloopto loopto 0 $to 0 1\n"
}

# loop::break_gate CELLS SUBCKT DEV NODE ?POS?
# CELLS with the loop broken at the input of device DEV of subcircuit
# SUBCKT: DEV's node at word POS of its line (2, the gate of an X-line MOS
# "XM d g s b ...") must be NODE; it becomes NODE_sns, and the probe joins
# NODE (driving) to NODE_sns before SUBCKT's .ends. Anything else is an error.
proc loop::break_gate {cells subckt dev node {pos 2}} {
    set out {}
    set inside 0
    set found 0
    set done 0
    foreach line [split $cells \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+${subckt}(\\s|\$)" $line]} {
            set inside 1
            set found 1
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            if {!$done} { error "loop::break_gate: no $dev with $node at word $pos in $subckt" }
            append out [loop::probe $node ${node}_sns]
            set inside 0
        }
        # words by white space, not as a Tcl list (braces, quotes)
        set words [regexp -all -inline {\S+} $line]
        if {$inside && [string equal -nocase [lindex $words 0] $dev]} {
            if {$done} { error "loop::break_gate: $dev twice in $subckt" }
            if {[lindex $words $pos] ne $node} {
                error "loop::break_gate: $dev has [lindex $words $pos] at word $pos, not $node"
            }
            set line [join [lreplace $words $pos $pos ${node}_sns] " "]
            set done 1
        }
        append out $line \n
    }
    if {!$found} { error "loop::break_gate: no subcircuit $subckt" }
    return $out
}

# Default scratch folder.
proc loop::scratch {} {
    set root [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set d [file join $root loop_[pid]_[clock clicks]]
    file mkdir $d
    return $d
}

# loop::measure CIRCUIT ?options?   (see the top of this file)
proc loop::measure {circuit args} {
    variable PROBE_V
    variable PROBE_I
    set opt [dict create -path "" -dir "" -name loop -start 1e3 -stop 1e10 \
                 -ppd 40 -control "" -lag 90]
    foreach {k v} $args {
        if {![dict exists $opt $k]} { error "loop::measure: unknown option $k" }
        dict set opt $k $v
    }
    dict with opt {}
    if {![regexp -nocase "(^|\n)\\s*$PROBE_V\\s" $circuit]} {
        error "loop::measure: the circuit holds no probe (loop::probe)"
    }
    if {[regexp -nocase {(^|\n)\s*\.(control|end)\M} $circuit]} {
        error "loop::measure: the circuit must hold no .control or .end"
    }
    if {${-dir} eq ""} { set -dir [loop::scratch] }
    file mkdir ${-dir}
    set deck [file join ${-dir} ${-name}.sp]
    set data [file join ${-dir} ${-name}.txt]
    file delete -force $data

    # names of the probe's vectors at its place in the hierarchy
    set pre [expr {${-path} eq "" ? "" : "${-path}."}]
    set vs "v.$pre$PROBE_V"
    set is "i.$pre$PROBE_I"
    if {$pre eq ""} { set vs $PROBE_V; set is $PROBE_I }
    set nfrom "v(${pre}loopfrom)"
    set nto "v(${pre}loopto)"
    set ac "ac dec ${-ppd} ${-start} ${-stop}"

    # rshunt: 1e12 ohm from every node to ground (2 pA at 2 V); without it
    # the operating point of cb_bias's loop at slow_hot in search mode, the
    # cell off, failed every stepping and the transient op never ended
    set text "loop gain by Tian's method (${-name})
$circuit
.option rshunt=1e12
.control
set num_threads=1
${-control}
* run 1: voltage injection
alter @$vs\[acmag\] = 1
alter @$is\[acmag\] = 0
$ac
let tv = -$nfrom / $nto
* run 2: current injection
alter @$vs\[acmag\] = 0
alter @$is\[acmag\] = 1
$ac
let ix = i($vs)
let iy = 1 - ix
* T with Ti = ix/iy multiplied out, so that iy = 0 (an ideal input) is no division by zero
let tl = (ac1.tv * ix - iy) / ((ac1.tv + 2) * iy + ix)
let tre = real(tl)
let tim = imag(tl)
set wr_singlescale
set wr_vecnames
wrdata $data tre tim
echo loop_done
.endc
.end
"
    set f [open $deck w]; puts $f $text; close $f
    set log [file join ${-dir} ${-name}.log]
    # stderr apart, so that its notes cannot split a printed line
    set errfile [file join ${-dir} ${-name}.stderr]
    set failed [catch {exec ngspice -b $deck 2> $errfile} out]
    set f [open $errfile]; set err [::read $f]; close $f
    file delete $errfile
    set out "$out\n$err"
    set f [open $log w]; puts $f $out; close $f
    if {$failed} {
        error "loop::measure: ngspice failed on $deck: [string range $out end-400 end]"
    }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|not found|failed!} $line]} {
            error "loop::measure: $deck: $line"
        }
    }
    if {![regexp -line {^loop_done$} $out]} {
        error "loop::measure: $deck did not finish (see $log)"
    }
    return [loop::margins [loop::read $data] ${-lag}]
}

# loop::read FILE: the wrdata form "frequency tre tim" into {f re im} records.
proc loop::read {file} {
    if {[catch {open $file r} fd]} { error "loop::read: cannot open $file: $fd" }
    set lines [split [string trim [::read $fd]] \n]
    close $fd
    if {[llength $lines] < 3} { error "loop::read: $file: no data" }
    if {[join [lindex $lines 0]] ne "frequency tre tim"} {
        error "loop::read: $file: header \"[string trim [lindex $lines 0]]\""
    }
    set recs {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[llength $line] != 3} { error "loop::read: $file line $n: [llength $line] fields" }
        foreach x $line {
            if {![string is double -strict $x] || [string match -nocase *nan* $x] \
                    || [string match -nocase *inf* $x]} {
                error "loop::read: $file line $n: \"$x\" is not a finite number"
            }
        }
        lappend recs $line
    }
    return $recs
}

# loop::margins RECORDS ?LAG?: phase and gain margins of T given as {f re im};
# LAG as -lag of loop::measure.
proc loop::margins {recs {lag 90}} {
    set pi [expr {acos(-1.0)}]
    set prev ""
    set fc ""
    set fg ""
    set shift 0.0
    foreach r $recs {
        lassign $r f re im
        set mag [expr {hypot($re, $im)}]
        set ph [expr {atan2($im, $re) * 180.0 / $pi}]
        # unwrap from the lowest frequency
        if {$prev ne ""} {
            set d [expr {$ph + $shift - [lindex $prev 2]}]
            while {$d > 180.0} { set shift [expr {$shift - 360.0}]; set d [expr {$d - 360.0}] }
            while {$d < -180.0} { set shift [expr {$shift + 360.0}]; set d [expr {$d + 360.0}] }
        } else {
            set t0 $mag
            set p_first $ph
        }
        set ph [expr {$ph + $shift}]
        if {$prev ne ""} {
            lassign $prev f0 m0 p0
            if {$fc eq "" && $m0 >= 1.0 && $mag < 1.0} {
                # log-linear interpolation between the two points
                set k [expr {log($m0) / (log($m0) - log($mag))}]
                set fc [expr {exp(log($f0) + $k * (log($f) - log($f0)))}]
                set pc [expr {$p0 + $k * ($ph - $p0)}]
            }
            if {$fc ne "" && $fg eq "" && $p0 > -180.0 && $ph <= -180.0} {
                set k [expr {($p0 + 180.0) / ($p0 - $ph)}]
                set fg [expr {exp(log($f0) + $k * (log($f) - log($f0)))}]
                set mg [expr {exp(log($m0) + $k * (log($mag) - log($m0)))}]
            }
        }
        set prev [list $f $mag $ph]
    }
    if {$t0 <= 1.0} { error "loop::margins: |T| = $t0 at the lowest frequency: no crossover to judge" }
    if {$lag > 135.0} { error "loop::margins: a lag of $lag deg at the start cannot tell the loop's sign" }
    if {abs($p_first) > $lag} {
        error "loop::margins: phase(T) = $p_first deg at the lowest frequency: positive feedback, or FROM and TO swapped"
    }
    if {$fc eq ""} { error "loop::margins: |T| never falls through 1 over the sweep" }
    set pm [expr {180.0 + $pc}]
    set gm [expr {$fg eq "" ? "Inf" : -20.0 * log10($mg)}]
    return [dict create pm_deg $pm fc_hz $fc t0_db [expr {20.0 * log10($t0)}] \
                gm_db $gm data $recs]
}
