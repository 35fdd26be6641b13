# Highest output of the unloaded converter from noload.raw.
source [file join [file dirname [info script]] measure.tcl]

set wave [report::load [report::raw_path noload.raw]]
lassign [report::signals $wave {time v(vout)}] time vout

report::figure vmax_v %.4f {
    wave::extreme $time $vout [lindex $time 0] [lindex $time end] max
}
report::figure vend_v %.4f {
    set stop [lindex $time end]
    wave::mean $time $vout [expr {$stop - 1e-6}] $stop
}

report::finish
