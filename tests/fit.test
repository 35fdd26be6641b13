package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model fit.tcl]

proc within {value expected fraction} {
    expr {abs($value / $expected - 1.0) <= $fraction}
}

# Fits a case and checks Isat within 5 % and n within 1 %.
proc recovered {raw isat n {temp 27}} {
    global cases
    set result [fit::diode [file join $cases $raw] 0.05 0.20 $temp]
    list [within [dict get $result isat] $isat 0.05] [within [dict get $result n] $n 0.01] \
        [dict get $result points]
}

# Error message of a fit that must fail, or "no error".
proc refused {raw args} {
    global cases
    if {[catch {fit::diode [file join $cases $raw] {*}$args} message]} {
        return $message
    }
    return "no error"
}

# Runs the script; returns exit status, stdout and stderr. Both go through
# pipes because exec mixes stdout into its error message on a failed exit.
proc run_fit {args} {
    global root
    lassign [chan pipe] outputRead outputWrite
    lassign [chan pipe] errorRead errorWrite
    set status [catch {exec tclsh [file join $root model fit.tcl] {*}$args >@ $outputWrite 2>@ $errorWrite} message options]
    close $outputWrite
    close $errorWrite
    set output [read $outputRead]
    set errors [read $errorRead]
    close $outputRead
    close $errorRead
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    list $code [string trimright $output \n] [string trimright $errors \n]
}

# KNOWN DIODES
test fit-1 {40 pA and n 1.12 at 27 C are recovered from a binary raw file} -body {
    recovered diode_27c.raw 40e-12 1.12
} -result {1 1 31}

test fit-2 {the same diode in an ASCII raw file with vd as the sweep vector} -body {
    recovered diode_27c_ascii.raw 40e-12 1.12
} -result {1 1 31}

test fit-3 {500 pA and n 1.05 at 70 C are recovered with the temperature given} -body {
    recovered diode_70c.raw 500e-12 1.05 70
} -result {1 1 31}

test fit-4 {the 70 C diode taken at 27 C misses n} -body {
    recovered diode_70c.raw 500e-12 1.05
} -result {1 0 31}

test fit-5 {the residual of an exact diode is nil} -body {
    set result [fit::diode [file join $cases diode_27c.raw]]
    expr {[dict get $result rms] < 1e-9}
} -result 1

# BROKEN SWEEPS
test fit-6 {a negated current fails on its sign} -body {
    refused diode_negated.raw
} -match glob -result {*diode_negated.raw: id is negative at 31 of 31 points*}

test fit-7 {a current falling with voltage fails on its slope} -body {
    refused diode_reversed.raw
} -match glob -result {*diode_reversed.raw: ln(id) does not rise with vd*}

test fit-8 {vd and id swapped fail as vd not being the sweep} -body {
    refused diode_swapped.raw
} -match glob -result {*diode_swapped.raw: vd covers 0 V of the window*}

test fit-9 {a sweep run downwards fails} -body {
    refused diode_descending.raw
} -match glob -result {*diode_descending.raw: vd does not rise through the window*}

test fit-10 {fewer than five points in the window fail} -body {
    refused diode_27c.raw 0.1 0.115
} -match glob -result {*only 4 points with id > 0 between 0.1 and 0.115 V*}

test fit-11 {a raw file without vd or id fails} -body {
    list [refused diode_no_vd.raw] [refused diode_no_id.raw]
} -match glob -result {*diode_no_vd.raw: no signal vd in the raw file* *diode_no_id.raw: no signal id in the raw file*}

test fit-12 {an empty or negative window fails} -body {
    list [refused diode_27c.raw 0.2 0.05] [refused diode_27c.raw -0.05 0.2]
} -match glob -result {{window 0.2 to 0.05 V must*} {window -0.05 to 0.2 V must*}}

# BROKEN FILES
test fit-13 {a missing raw file fails naming it} -body {
    refused diode_absent.raw
} -match glob -result {*/tests/cases/diode_absent.raw: no raw file}

test fit-14 {binary data cut short fails} -body {
    refused diode_truncated.raw
} -match glob -result {*diode_truncated.raw: binary data cut short*}

test fit-15 {ASCII data cut short fails} -body {
    refused diode_truncated_ascii.raw
} -match glob -result {*diode_truncated_ascii.raw: ASCII data cut short*}

test fit-16 {a point count that is not a number fails} -body {
    refused diode_bad_count.raw
} -match glob -result {*diode_bad_count.raw: header lacks its variables or points}

# COMMAND LINE
test fit-17 {the script prints the four figures} -body {
    lassign [run_fit diode [file join $cases diode_27c.raw]] code output errors
    list $code $errors [regexp {^isat_pa = 40\nn_ideal = 1\.1200\nfit_points = 31\nfit_rms = \S+$} $output]
} -result {0 {} 1}

test fit-18 {the temperature is taken before the subcommand} -body {
    lassign [run_fit -temp 70 diode [file join $cases diode_70c.raw] 0.05 0.2] code output errors
    list $code [regexp {^isat_pa = 500\nn_ideal = 1\.0500\n} $output]
} -result {0 1}

test fit-19 {a failed fit prints one line on stderr and no figure} -body {
    set results {}
    foreach raw {diode_negated.raw diode_swapped.raw diode_truncated.raw diode_bad_count.raw diode_absent.raw} {
        lassign [run_fit diode [file join $cases $raw]] code output errors
        lappend results [expr {$code != 0}] $output [llength [split $errors \n]] \
            [string match *$raw:* $errors]
    }
    set results
} -result {1 {} 1 1 1 {} 1 1 1 {} 1 1 1 {} 1 1 1 {} 1 1}

test fit-20 {bad usage prints the usage line} -body {
    set results {}
    foreach arguments {{} {diode} {line x.raw} {diode x.raw 0.05} {-temp hot diode x.raw} {diode x.raw low 0.2}} {
        lassign [run_fit {*}$arguments] code output errors
        lappend results [list [expr {$code != 0}] $output $errors]
    }
    lsort -unique $results
} -result {{1 {} {usage: tclsh model/fit.tcl [-temp CELSIUS] diode RAWFILE [VMIN VMAX]}}}

# BLOCK RUNS
test fit-21 {the gate amplitude and frequency of a sine pair} -body {
    set ring [fit::ring [file join $cases ring_20mhz.raw] {v(g1) v(g2)} 1e-6]
    list [within [dict get $ring amplitude] 0.35 0.002] [within [dict get $ring frequency] 20e6 0.002]
} -result {1 1}

test fit-22 {a gate missing from the raw file is an error} -body {
    catch {fit::ring [file join $cases ring_20mhz.raw] {v(g1) v(g3)} 1e-6} message
    string match *ring_20mhz.raw:* $message
} -result 1

test fit-23 {the slope of a device sweep} -body {
    within [fit::slope [file join $cases device_line.raw] v(gate) id] 1.5e-3 1e-9
} -result 1

test fit-24 {a DC curve written as a table of the model} -body {
    set table [file join [temporaryDirectory] device_line.txt]
    set count [fit::curve [file join $cases device_line.raw] v(gate) id $table "test table"]
    set handle [open $table]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    file delete $table
    list $count [lindex $lines 0] [llength [lindex $lines 2]] [within [lindex $lines 2 1] 1e-3 1e-6]
} -result {3 {# test table} 2 1}

cleanupTests
