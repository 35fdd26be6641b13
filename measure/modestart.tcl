# Oscillation mode at the end of the seeded slow start from modestart.raw.
source [file join [file dirname [info script]] measure.tcl]

set wave [report::load [report::raw_path modestart.raw]]
lassign [report::signals $wave {time v(g1) v(g2)}] time g1 g2
set stop [lindex $time end]
set start [expr {$stop - 1e-6}]

report::oscillation $time $g1 $g2 $start $stop {phase_deg phase 1 amplitude_v amplitude 1}

report::finish
