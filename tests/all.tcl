package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
exec tclsh [file join $here cases make_cases.tcl]

# The hook runs after every test file and once more for the whole run,
# whose totals are the ones kept.
set passes 0
set failures 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passes $numTests(Passed)
    set ::failures $numTests(Failed)
}

configure -testdir $here -singleproc 1 {*}$argv
runAllTests
puts "measure: $passes passed, $failures failed"
exit [expr {$failures > 0 || $passes == 0}]
