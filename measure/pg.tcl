# Power-good thresholds on the slow ramp from pg.raw.
source [file join [file dirname [info script]] measure.tcl]

set wave [report::load [report::raw_path pg.raw]]
lassign [report::signals $wave {time v(vout) v(pg) v(vref) v(ready)}] time vout pg vref ready
set pg [wave::logic $pg $vout]
set margin [wave::difference $pg [wave::half_supply $vout]]
set high [wave::difference $pg [wave::scaled $vout 0.7]]

# The fall is searched only once pg has fully risen, so ripple on a slow
# rising edge is not taken for the falling threshold.
proc rise_time {} {
    global time margin
    wave::first_crossing $time $margin 0 rise
}
proc fall_time {} {
    global time margin high
    set settled [wave::first_crossing $time $high 0 rise [rise_time]]
    wave::first_crossing $time $margin 0 fall $settled
}

report::figure rise_v %.4f {
    wave::at $time $vout [rise_time]
}
report::figure fall_v %.4f {
    wave::at $time $vout [fall_time]
}
report::figure hyst_v %.4f {
    expr {[wave::at $time $vout [rise_time]] - [wave::at $time $vout [fall_time]]}
}
report::figure pg_edges %d {
    wave::edges $time $pg $vout
}

# The settled reference is its mean over the samples where vout is within
# 2 % of its highest value (the hold of the ramp, or the settled weak supply).
# ready is taken from vout = 0.5 V on, because below that the logic that
# drives it cannot hold a level and it follows the supply.
report::figure ready_err_pct %.3f {
    set top [wave::extreme $time $vout [lindex $time 0] [lindex $time end] max]
    set sum 0.0
    set count 0
    foreach level $vout value $vref {
        if {$level >= 0.98 * $top} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    if {$final <= 0} {
        error "settled reference $final is not positive"
    }
    set powered [wave::first_crossing $time $vout 0.5 rise]
    set released [wave::first_crossing $time [wave::difference $ready [wave::scaled $vout 0.5]] 0 rise $powered]
    expr {100.0 * abs([wave::at $time $vref $released] - $final) / $final}
}

report::finish
