# Test runner
#
# Runs every *.test file in tests/ with tcltest and exits non-zero
# when any test failed, any test file ended in error, or no test ran.
#   tclsh tests/all.tcl ?tcltest options, e.g. -verbose bpe -match sparam-7.*?
# tcltest's runAllTests runs each file in its own tclsh and adds up their
# counts, but sets no exit status: the hook below keeps the totals, and the
# exit status comes from them and from runAllTests' own result.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here
# Files the tests make go to the system's scratch space, never the tree.
set tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                tcltest_[pid]]
file mkdir $tmpdir
tcltest::configure -tmpdir $tmpdir
tcltest::configure {*}$argv

set ::totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list Total $numTests(Total) Passed $numTests(Passed) \
                       Skipped $numTests(Skipped) Failed $numTests(Failed)]
}

set bad [tcltest::runAllTests]
file delete -force $tmpdir

dict with ::totals {}
puts "all.tcl: $Total tests, $Passed passed, $Skipped skipped, $Failed failed"
if {$bad || $Failed > 0 || $Total == 0} {
    exit 1
}
exit 0
