# Power-good thresholds on the slow ramp from pg.raw.
source [file join [file dirname [info script]] measure.tcl]

set wave [report::load [report::raw_path pg.raw]]
lassign [report::signals $wave {time v(vout) v(pg)}] time vout pg
set pg [wave::logic $pg $vout]
set margin [wave::difference $pg [wave::scaled $vout 0.5]]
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

report::finish
