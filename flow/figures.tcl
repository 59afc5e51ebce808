# pa_cal flow figures
#
# Bench logic_flow: runs flow/run.sh into build/flow/bench, then prints the
# figures from the flow's own reports:
#   setup_slack_ns    worst setup slack after routing, both corners
#   hold_slack_ns     worst hold slack after routing, both corners
#   drc_violations    the detailed router's count plus the final DRC's,
#                     on the final GDS with the kit's fill merged in
#   logic_power_mw    the final power report, the larger of the two corners
#
#   tclsh flow/figures.tcl              run the flow, then read it
#   tclsh flow/figures.tcl -read WORK   read the reports of an earlier run
#
# A missing report or a line that does not parse stops the script with
# exit 1 before any figure is printed. Details go to stderr.

package require json

# Read a whole file, or stop
proc slurp {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Return the lines of the section of 6_finish.rpt whose title is TITLE
proc section {text title} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "=====*" $line]} {
            if {$inside} { break }
            continue
        }
        if {$line eq "finish $title"} { set inside 1; continue }
        if {$inside} { lappend lines $line }
    }
    if {!$inside} { error "6_finish.rpt has no section '$title'" }
    return $lines
}

# Read the worst setup slack: report_worst_slack, over both corners
proc setup_slack {rpt} {
    foreach line [section $rpt report_worst_slack] {
        if {[regexp {^worst slack max (-?[0-9.]+)$} $line -> s]} { return $s }
    }
    error "no 'worst slack max' line in 6_finish.rpt"
}

# Read the worst hold slack: the least of report_checks -path_delay min
# (one worst path for each path group, over both corners)
proc hold_slack {rpt} {
    set worst {}
    set corners {}
    foreach line [section $rpt "report_checks -path_delay min"] {
        if {[regexp {^Corner: (\S+)$} $line -> c]} { set corner $c }
        if {[regexp {^\s+(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)$} $line -> s]} {
            if {$worst eq {} || $s < $worst} { set worst $s; set corners $corner }
        }
    }
    if {$worst eq {}} { error "no hold slack line in 6_finish.rpt" }
    return [list $worst $corners]
}

# Read the corner of the worst setup path
proc setup_corner {rpt} {
    set worst {}
    set corner {}
    foreach line [section $rpt "report_checks -path_delay max"] {
        if {[regexp {^Corner: (\S+)$} $line -> c]} { set at $c }
        if {[regexp {^\s+(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)$} $line -> s]} {
            if {$worst eq {} || $s < $worst} { set worst $s; set corner $at }
        }
    }
    if {$worst eq {}} { error "no setup slack line in 6_finish.rpt" }
    return $corner
}

# Read the total power of each corner, in W
proc corner_power {rpt} {
    set power [dict create]
    set corner {}
    foreach line [section $rpt report_power] {
        if {[regexp {^Corner: (\S+)$} $line -> corner]} { continue }
        if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+} $line -> - - - p]} {
            if {$corner eq {} || ![string is double -strict $p]} {
                error "power line without a corner or a number: $line"
            }
            dict set power $corner $p
        }
    }
    foreach c {slow fast} {
        if {![dict exists $power $c]} { error "6_finish.rpt has no power total at corner $c" }
    }
    return $power
}

# Count the detailed router's violations: its last count in the log, which
# its report must match
proc router_violations {logdir repdir} {
    set n {}
    foreach line [split [slurp $logdir/5_2_route.log] \n] {
        regexp {Number of violations = ([0-9]+)\.} $line -> n
    }
    if {$n eq {}} { error "no violation count in 5_2_route.log" }
    set listed [regexp -all -line {^\s*violation type:} [slurp $repdir/5_route_drc.rpt]]
    if {$listed != $n} { error "5_route_drc.rpt lists $listed violations, the log says $n" }
    return $n
}

# Check that the final GDS holds the fill cell of flow/fill.py: the flow's
# merge log names it
proc fill_merged {logdir} {
    set pattern {Merging 'PA_CAL_FILL' as child of 'pa_cal'}
    if {[string first $pattern [slurp $logdir/6_1_merge.log]] < 0} {
        error "6_1_merge.log: the fill cell PA_CAL_FILL was not merged"
    }
}

# Count the final DRC's markers (KLayout, the flow's deck on 6_final.gds) by
# rule; the flow's own count must match
proc final_drc {repdir} {
    set db [slurp $repdir/6_drc.lyrdb]
    if {![regexp {<items>} $db] && ![regexp {<items/>} $db]} { error "6_drc.lyrdb has no items list" }
    set rules [dict create]
    set n 0
    foreach {- cat} [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)\s*<category>([^<]*)</category>} $db] {
        dict incr rules [string trim $cat "'"]
        incr n
    }
    set items [regexp -all {<item>} $db]
    if {$items != $n} { error "6_drc.lyrdb: $items items, $n with a category" }
    set count [string trim [slurp $repdir/6_drc_count.rpt]]
    if {![string is integer -strict $count] || $count != $n} {
        error "6_drc_count.rpt says '$count', 6_drc.lyrdb holds $n markers"
    }
    return [list $n $rules]
}

# Check a figure against the flow's metrics, to within the report's rounding
proc agree {what value metric} {
    if {abs($value - $metric) > 0.006} {
        error "$what: report $value against metric $metric"
    }
}

proc figures {work} {
    set base ihp-sg13g2/pa_cal/base
    set repdir $work/reports/$base
    set logdir $work/logs/$base
    if {![file isfile $work/results/$base/6_final.gds]} { error "no 6_final.gds in $work" }
    set rpt [slurp $repdir/6_finish.rpt]
    set metrics [json::json2dict [slurp $logdir/6_report.json]]

    set setup [setup_slack $rpt]
    lassign [hold_slack $rpt] hold hold_corner
    foreach {what value key} [list setup $setup finish__timing__setup__ws \
                                   hold $hold finish__timing__hold__ws] {
        if {![dict exists $metrics $key]} { error "6_report.json has no $key" }
        agree $what $value [dict get $metrics $key]
    }
    set router [router_violations $logdir $repdir]
    fill_merged $logdir
    lassign [final_drc $repdir] final rules
    set power [corner_power $rpt]
    set pmax 0.0
    dict for {c p} $power { if {$p > $pmax} { set pmax $p } }

    puts stderr "setup: worst path at corner [setup_corner $rpt]; hold: worst path at corner $hold_corner"
    puts stderr "drc: detailed router $router, final DRC $final ([join [lmap {r k} $rules {list $r $k}] {, }])"
    puts stderr "power: [join [lmap {c p} $power {format "%s %.4f mW" $c [expr {$p * 1e3}]}] {, }]\
                 (OpenSTA's default activity: clk at 50 MHz, inputs 0.1 per cycle, propagated)"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "drc_violations = [expr {$router + $final}]"
    puts "logic_power_mw = [format %.4f [expr {$pmax * 1e3}]]"
}

# Run the flow (or take WORK as it is), then print the figures
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[info script] eq $::argv0} {
    if {[lindex $argv 0] eq "-read" && [llength $argv] == 2} {
        set work [lindex $argv 1]
    } elseif {[llength $argv] == 0} {
        set work build/flow/bench
        if {[catch {exec flow/run.sh $work >@ stderr 2>@ stderr}]} {
            puts stderr "figures.tcl: the flow failed"
            exit 1
        }
    } else {
        puts stderr "usage: tclsh flow/figures.tcl ?-read WORK?"
        exit 2
    }
    if {[catch {figures $work} msg]} {
        puts stderr "figures.tcl: $msg"
        exit 1
    }
}
