# Supply current of the reference and pgcomp from supply.raw.
source [file join [file dirname [info script]] measure.tcl]

set window 20e-6

set wave [report::load [report::raw_path supply.raw]]
lassign [report::signals $wave {time v(vout) v(pg) i(vsense)}] time vout pg current

set stop [lindex $time end]
set start [expr {$stop - $window}]

report::figure supply_na %.2f {
    expr {[wave::mean $time $current $start $stop] * 1e9}
}
report::figure pg_high %d {
    expr {[wave::at $time $pg $stop] > 0.5 * [wave::at $time $vout $stop]}
}

report::finish
