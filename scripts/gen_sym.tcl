#!/usr/bin/env tclsh
# Writes a box symbol for an xschem leaf, its pins in port order down the
# left side. Generator of cells/pa_cell.sym, pa_ref.sym, cb_bias.sym and
# bias_mirror.sym.
#   usage: tclsh scripts/gen_sym.tcl NAME PORT... > cells/NAME.sym
set name [lindex $argv 0]
set ports [lrange $argv 1 end]
set h [expr {40 * [llength $ports] + 40}]
puts "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}"
puts "L 4 -100 0 100 0 {}\nL 4 100 0 100 $h {}\nL 4 100 $h -100 $h {}\nL 4 -100 $h -100 0 {}"
set y 40
foreach p $ports {
    puts "L 4 -120 $y -100 $y {}"
    puts "B 5 -122.5 [expr {$y-2.5}] -117.5 [expr {$y+2.5}] {name=$p dir=inout}"
    puts "T {$p} -95 [expr {$y-6}] 0 0 0.15 0.15 {}"
    incr y 40
}
puts "T {@symname} -40 [expr {$h/2}] 0 0 0.3 0.3 {}\nT {@name} -100 -25 0 0 0.2 0.2 {}"
