# Oscillation mode at the end of the seeded slow start from modestart.raw.
set here [file dirname [info script]]
source [file join $here raw.tcl]
source [file join $here wave.tcl]
source [file join $here report.tcl]

set wave [report::load [report::raw_path modestart.raw]]
lassign [report::signals $wave {time v(g1) v(g2)}] time g1 g2
set stop [lindex $time end]
set start [expr {$stop - 1e-6}]

set broken [catch {wave::oscillation $time $g1 $g2 $start $stop} oscillation options]
foreach {name key scale} {phase_deg phase 1 amplitude_v amplitude 1} {
    report::figure $name %.3f {
        if {$broken} {
            throw [dict get $options -errorcode] $oscillation
        }
        expr {[dict get $oscillation $key] * $scale}
    }
}

report::finish
