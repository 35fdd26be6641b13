package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
exec tclsh [file join $here cases make_cases.tcl]

set failures 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failures $numTests(Failed)
}

configure -testdir $here -singleproc 1 {*}$argv
runAllTests
exit [expr {$failures > 0}]
