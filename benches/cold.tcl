#!/usr/bin/env tclsh
# cold-start runner
#
# Runs one cold-start deck (cal, cal_vcc_first, cal_por_pulse, startup,
# brownout) as a command bench: the deck's includes inlined and the
# replica's probes filled in for the netlist simulated (scripts/bench.tcl),
# then prints each `name = value` that the deck printed. A measure that
# fails (DONE never rises) leaves the figures that rest on it unprinted; a
# run without its logic ends in an error.
#   tclsh benches/cold.tcl benches/cal.sp
set root [pwd]
source [file join $root scripts bench.tcl]
set deck [lindex $argv 0]
bench::init [file rootname [file tail $deck]]
# end on one plain line when the run or its logic failed
if {[catch {
    set out [bench::ngspice run "eband_pa [file tail $deck]\n.include \"$bench::header\"\n.include \"$bench::netlist\"\n[bench::cold_start $deck]" 1]
    bench::logic_ran $out
} msg]} {
    puts stderr $msg
    exit 1
}
set n 0
foreach line [split $out \n] {
    if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
        puts "$name = $value"
        incr n
    }
}
if {$n == 0} { error "cold: $deck printed no figure" }
