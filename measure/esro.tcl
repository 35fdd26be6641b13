# Standing current per oscillator stage from esro.raw.
source [file join [file dirname [info script]] measure.tcl]

set stages 4

set wave [report::load [report::raw_path esro.raw]]
lassign [report::signals $wave {time i(vsense)}] time current
set stop [lindex $time end]

report::figure stage_ua %.2f {
    expr {[wave::mean $time $current [expr {$stop / 2}] $stop] / $stages * 1e6}
}

report::finish
