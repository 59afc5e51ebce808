# Command-bench helpers
#
# What the command benches (sp, kick, loop) share: the run folder and the
# sign-off's header and netlist, one ngspice run a deck, the printed
# figures, the calibration transient and the deck of the amplifier at a
# held code. `source` it from the project's root; everything lives in
# namespace bench. Any simulation error or missing figure is an error.

namespace eval bench {
    variable root [pwd]
    variable who bench
}

# Read a variable that the sign-off sets; without it the bench can't run.
proc bench::need {name} {
    variable who
    if {![info exists ::env($name)]} { error "$who: $name is not set (run through signoff)" }
    return $::env($name)
}

# Set who (for messages), and dir, header and netlist from the sign-off.
proc bench::init {name} {
    variable who $name
    variable dir [file normalize [need SIGNOFF_DIR]]
    variable header [need SIGNOFF_HEADER]
    variable netlist [need SIGNOFF_NETLIST]
}

# Run one deck in the run folder and return its output. ngspice's exit
# status, its error lines and a failed measure each end the bench; with
# may_fail 1 a failed measure (and the lines that rest on it) only leaves
# its figures unprinted, so that what was printed still counts. A logic
# that did not load ends the bench even then.
proc bench::ngspice {name text {may_fail 0}} {
    variable dir
    variable who
    set deck [file join $dir $name.sp]
    set f [open $deck w]; puts $f $text; close $f
    # run in the run folder, where d_cosim finds pa_cal.vvp
    set here [pwd]
    cd $dir
    # stderr apart: merged, its notes could split a printed value where
    # stdout's buffer ended ("vtap = 1.81e+Note: Starting dynamic gmin
    # stepping"); the log and the text returned are stdout, then stderr
    set errfile [file join $dir $name.stderr]
    set failed [catch {exec ngspice -b $deck 2> $errfile} out]
    cd $here
    set f [open $errfile]; set err [::read $f]; close $f
    file delete $errfile
    set out "$out\n$err"
    set f [open [file join $dir $name.log] w]; puts $f $out; close $f
    if {$failed} {
        error "$who: ngspice failed on $name.sp: [string range $out end-600 end]"
    }
    # refuse a run whose logic did not load: vvp's, the Icarus shim's and
    # d_cosim's own messages, and the port counts d_cosim finds empty
    # (the cause first: vvp's own line names the file it could not open)
    foreach pattern {{Unable to open input file} {Cannot open shared library} {Icarus shim failed}
                     {d_cosim failed to load} {mismatched XSPICE/co-simulator}} {
        foreach line [split $out \n] {
            if {[string first $pattern $line] >= 0} {
                error "$who: the calibration logic did not load in $name.sp (see $name.log): [string trim $line]"
            }
        }
    }
    foreach line [split $out \n] {
        if {$may_fail && [regexp {^\s*Error: (measure|RHS|&)|failed!$} $line]} continue
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!} $line]} {
            error "$who: $name.sp: $line"
        }
    }
    return $out
}

# The number printed as `name = number` in a run's output.
proc bench::value {out name} {
    variable who
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $out -> v] || ![string is double -strict $v]} {
        error "$who: no value of $name"
    }
    # refuse nan and inf, which Tcl reads as doubles
    if {$v != $v || abs($v) == Inf} { error "$who: $name = $v is not a finite number" }
    return $v
}

# Inline each .include of a deck, filling in $ROOT as the sign-off does in
# a deck and in the project files it includes.
proc bench::expand {text base} {
    variable root
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set name [string map [list {$ROOT} $root] $name]
            if {[file pathtype $name] ne "absolute"} { set name [file join $base $name] }
            set f [open $name]; set inner [read $f]; close $f
            lappend lines "* from $name" [expand $inner [file dirname $name]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# The replica's collector-current probes: the npn13G2 devices of pa_cell
# whose collector is crep, in each of pa_core's four segments. The device
# names are those of the netlist simulated (schematic or extracted), so
# they are read from it.
proc bench::replica_probes {} {
    variable netlist
    variable who
    set f [open $netlist]; set text [read $f]; close $f
    set names {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+pa_cell\s} $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} break
        if {$inside && [string equal -nocase [lindex $line 5] npn13g2] && [lindex $line 1] eq "crep"} {
            lappend names [string tolower [lindex $line 0]]
        }
    }
    if {[llength $names] != 2} { error "$who: [llength $names] replica devices in pa_cell, want 2" }
    set probes {}
    foreach seg {xs1 xs2 xs3 xs4} {
        foreach n $names { lappend probes "@q.xdut.xcore.$seg.$n.qnpn13g2\[ic\]" }
    }
    return $probes
}

# The cascode midpoint of one power finger of pa_cell (the emitter of the
# first CB device whose collector is cout), read from the netlist simulated.
proc bench::finger_midpoint {} {
    variable netlist
    variable who
    set f [open $netlist]; set text [read $f]; close $f
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+pa_cell\s} $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} break
        if {$inside && [string equal -nocase [lindex $line 5] npn13g2] && [lindex $line 1] eq "cout"} {
            return [string tolower [lindex $line 3]]
        }
    }
    error "$who: no CB device on cout in pa_cell"
}

# A cold-start deck (its title line dropped) with its includes inlined and
# the replica's probes filled in: {REPLICA_SAVE} becomes the probes, and
# {REPLICA_SUM} their sum. Copies the logic's build/pa_cal.vvp into the
# run folder, where the deck opens it by a name without capitals.
proc bench::cold_start {deck} {
    variable root
    variable dir
    variable who
    set vvp [file join $root build pa_cal.vvp]
    if {![file isfile $vvp]} { error "$who: $vvp is missing (make vvp): the cold start would run without its logic" }
    file copy -force $vvp [file join $dir pa_cal.vvp]
    set f [open [file join $root $deck]]; set text [read $f]; close $f
    set text [expand [join [lrange [split $text \n] 1 end] \n] [file dirname [file join $root $deck]]]
    set p [replica_probes]
    return [string map [list {{REPLICA_SAVE}} [join $p] {{REPLICA_SUM}} [join $p " + "]] $text]
}

# Check that the logic acted in a cold start's output: cal_measure.spice
# prints logic_reset 1 when the code's bit 4 rose (the reset code 10000),
# which no node but the logic's output drives.
proc bench::logic_ran {out} {
    variable who
    if {![regexp -line {^\s*logic_reset\s*=\s*(\S+)} $out -> v] || ![string is double -strict $v]} {
        error "$who: the cold start printed no logic_reset: the logic's run is not shown"
    }
    if {$v < 0.5} {
        error "$who: the cold start ran without its logic: the code never left 00000 (logic_reset = $v)"
    }
}

# Run the calibration transient of bench cal; return {code iq_final}.
proc bench::calibrate {} {
    variable header
    variable netlist
    variable who
    set cal [cold_start benches/cal.sp]
    set out [ngspice cal "eband_pa $who: calibration transient\n.include \"$header\"\n.include \"$netlist\"\n$cal"]
    logic_ran $out
    set code [expr {int(round([value $out cal_code]))}]
    if {[value $out cal_err_flag] > 0.5} { puts stderr "$who: note: CAL_ERR is high at code $code" }
    return [list $code [value $out iqf]]
}

# The amplifier at a held code, supplies at the corner's vdd, IREF through
# the bench's mirror, the ports rfin and rfout left to the caller; params
# are the top's parameters (L_cbb, L_emit); done 1 is run mode, 0 search.
proc bench::held_deck {title code {params ""} {done 1}} {
    return "eband_pa $title\n[held_circuit $code $params $done]"
}

# The same without its title line; a bench that breaks a loop inside the
# top level or a cell passes its own copy of that text as top or cells.
proc bench::held_circuit {code {params ""} {done 1} {top ""} {cells ""}} {
    variable root
    variable header
    variable netlist
    if {$top eq ""} { set top ".include $root/spice/eband_pa.spice" }
    if {$cells eq ""} { set cells ".include \"$netlist\"" }
    return ".include \"$header\"
$cells
.param held_b4=[expr {($code>>4)&1}] held_b3=[expr {($code>>3)&1}] held_b2=[expr {($code>>2)&1}] held_b1=[expr {($code>>1)&1}] held_b0=[expr {$code&1}]
.param held_done=$done
.include $root/spice/pa_cal_held.spice
$top
vvcc vcc 0 {vdd}
vvccpa vccpa 0 {vdd}
vvddl vddl 0 {vlogic}
vrs vrs 0 {vdd}
.include $root/benches/iref_src.spice
vclk clk 0 0
vpor por_n 0 {vlogic}
xdut rfin rfout vcc vccpa vddl 0 iref clk por_n done cal_err eband_pa $params"
}
