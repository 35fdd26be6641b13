# Per-stage gain of the pump driven by sine gates, from pump.raw.
source [file join [file dirname [info script]] measure.tcl]

set wave [report::load [report::raw_path pump.raw]]
set nodes {v(vin)}
for {set stage 1} {$stage <= 8} {incr stage} {
    lappend nodes v(xpump.n$stage)
}
lappend nodes v(vout)
set signals [report::signals $wave [list time {*}$nodes]]
set time [lindex $signals 0]
set stop [lindex $time end]
set start [expr {$stop - 1e-6}]
set levels [lmap values [lrange $signals 1 end] {wave::mean $time $values $start $stop}]

# The end stages see one swing, the middle ones two, so the smallest middle
# step is the figure a wrong well tie would collapse.
set steps {}
foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
    lappend steps [expr {$upper - $lower}]
}
for {set stage 1} {$stage <= [llength $steps]} {incr stage} {
    report::figure step${stage}_v %.4f {lindex $steps [expr {$stage - 1}]}
}
report::figure stage_min_v %.4f {
    tcl::mathfunc::min {*}[lrange $steps 1 end-1]
}
report::figure vout_v %.4f {lindex $levels end}

report::finish
