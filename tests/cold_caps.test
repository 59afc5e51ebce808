# Cold start under a folder with capitals
#
# Tcltest cases for the logic's path in a cold start: ngspice lowercases
# d_cosim's file name, so the logic must load from a clone whose path has
# capitals, and a cold start without its logic must fail.
#   tclsh tests/cold_caps.test     (this file alone)
#   tclsh tests/all.tcl            (every *.test in tests/)
# Clones the committed tree (HEAD, not the working files) into
# $TMPDIR/cold_caps_PID/CapsTest/eband_pa, builds it there (make netlist
# vvp core-draw, about 5 s) and runs bench cal at tt four times with one
# thread: about 45 s of CPU in all (17 s with the logic, 12 s each for the
# two runs without it, 2 s with the file missing). A missing tool fails
# the case; nothing is skipped.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Scratch folder; the clone sits under a folder with capitals.
set tmproot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join [file normalize $tmproot] cold_caps_[pid]]
set clone [file join $tmp CapsTest eband_pa]

# Fail when a tool the cases need is not on PATH.
proc need_tools {} {
    foreach t {git make signoff ngspice iverilog xschem magic} {
        if {[auto_execok $t] eq ""} { error "$t not found on PATH: this case cannot run" }
    }
}

# Clone and build once; later calls return the clone.
proc caps_clone {} {
    global root tmp clone
    if {[file isfile [file join $clone build pa_cal.vvp.ok]]} { return $clone }
    need_tools
    file delete -force $tmp
    file mkdir [file dirname $clone]
    exec git clone -q $root $clone 2>@1
    exec make -C $clone netlist vvp core-draw >& [file join $tmp make.log]
    file copy [file join $clone build pa_cal.vvp] [file join $clone build pa_cal.vvp.ok]
    return $clone
}

# Run bench cal at tt in the clone; return {exit-status output}.
proc cal_run {name} {
    set dir [caps_clone]
    set old [pwd]
    cd $dir
    try {
        set rc [catch {exec signoff sim signoff/eband_pa.toml cal --corner tt \
                           --samples 0 -j 1 --out build/scratch/$name 2>@1} out]
    } finally {
        cd $old
    }
    return [list $rc $out]
}

# Put back the clone's logic and deck after a case that broke them.
proc restore {} {
    global clone
    exec git -C $clone checkout -q -- spice/pa_cal_cosim.spice
    file copy -force [file join $clone build pa_cal.vvp.ok] [file join $clone build pa_cal.vvp]
}

test cold-1.1 {the clone's path has capitals that lowercasing would change} -body {
    set c [caps_clone]
    expr {[string tolower $c] ne $c && ![file exists [string tolower $c]]}
} -result 1

test cold-1.2 {the logic loads under capitals: bench cal prints the code it searched} -body {
    lassign [cal_run good] rc out
    list $rc [regexp {cal tt: [^\n]*logic_reset=1\M} $out] \
         [regexp {cal tt: [^\n]*cal_code=([0-9]+)\M} $out -> code] \
         [expr {[info exists code] && $code >= 2 && $code <= 29}]
} -result {0 1 1 1}

test cold-1.3 {the former absolute path to the logic fails under capitals, and the bench says so} -body {
    set f [file join [caps_clone] spice pa_cal_cosim.spice]
    set fd [open $f]; set text [read $fd]; close $fd
    if {![regsub {sim_args=\["pa_cal.vvp"\]} $text {sim_args=["$ROOT/build/pa_cal.vvp"]} text]} {
        error "no sim_args=\[\"pa_cal.vvp\"\] in $f"
    }
    set fd [open $f w]; puts -nonewline $fd $text; close $fd
    lassign [cal_run oldpath] rc out
    list $rc [regexp {calibration logic did not load[^\n]*capstest/eband_pa/build/pa_cal.vvp: Unable to open input file} $out] \
         [regexp {cal_code=} $out]
} -cleanup restore -result {1 1 0}

test cold-1.4 {a logic that loads but never drives the code fails the bench} -body {
    set dir [caps_clone]
    set sv [file join $tmp stub.sv]
    set fd [open $sv w]
    puts $fd "`timescale 1ns / 1ns\nmodule pa_cal_cosim (input wire \[2:0\] ins, output wire \[6:0\] outs);\n    assign outs = 7'b0;\nendmodule"
    close $fd
    exec iverilog -g2012 -s pa_cal_cosim -o [file join $dir build pa_cal.vvp] $sv 2>@1
    lassign [cal_run stub] rc out
    list $rc [regexp {ran without its logic: the code never left 00000} $out] [regexp {cal_code=} $out]
} -cleanup restore -result {1 1 0}

test cold-1.5 {a missing logic file fails the bench before it simulates} -body {
    file delete [file join [caps_clone] build pa_cal.vvp]
    lassign [cal_run none] rc out
    list $rc [regexp {pa_cal.vvp is missing \(make vvp\)} $out]
} -cleanup restore -result {1 1}

file delete -force $tmp
cleanupTests
