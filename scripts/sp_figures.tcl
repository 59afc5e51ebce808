#!/usr/bin/env tclsh
# S-parameter figures
#
# The figures of the `sp` bench from ngspice's S-parameters.
#   usage: tclsh scripts/sp_figures.tcl FILE
# FILE is written after .sp (1 to 200 GHz) by
#     set wr_singlescale
#     set wr_vecnames
#     wrdata FILE S_1_1 S_2_1 S_1_2 S_2_2
# Prints, one a line:
#     gain73_db = X   |S21| in dB at 73 GHz
#     flat_db = X     max - min of |S21| in dB, 71 to 76 GHz, >= 51 points
#     mu_min = X      least Edwards-Sinsky mu, 1 to 200 GHz, >= 400 points
# Any error (unreadable or malformed file, too few points, 73 GHz outside
# the data) goes to stderr with exit status 1, and no figure is printed.

source [file join [file dirname [file normalize [info script]]] sparam.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh [info script] FILE"
    exit 2
}

if {[catch {
    set data  [sparam::read [lindex $argv 0]]
    set gain  [sparam::gain_db $data 73e9]
    set flat  [sparam::flat_db $data 71e9 76e9 51]
    set mumin [sparam::mu_min  $data 1e9 200e9 400]
} msg]} {
    puts stderr "sp_figures: $msg"
    exit 1
}

puts [format "gain73_db = %.4f" $gain]
puts [format "flat_db = %.4f" $flat]
puts [format "mu_min = %.6f" $mumin]
