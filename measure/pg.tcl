# Power-good thresholds on the slow ramp from pg.raw.
set here [file dirname [info script]]
source [file join $here raw.tcl]
source [file join $here wave.tcl]
source [file join $here report.tcl]

set wave [report::load [report::raw_path pg.raw]]
lassign [report::signals $wave {time v(vout) v(pg)}] time vout pg
set margin [wave::difference $pg [wave::scaled $vout 0.5]]

report::figure rise_v %.4f {
    wave::at $time $vout [wave::first_crossing $time $margin 0 rise]
}
report::figure fall_v %.4f {
    set rise [wave::first_crossing $time $margin 0 rise]
    wave::at $time $vout [wave::first_crossing $time $margin 0 fall $rise]
}
report::figure hyst_v %.4f {
    set rise [wave::first_crossing $time $margin 0 rise]
    set fall [wave::first_crossing $time $margin 0 fall $rise]
    expr {[wave::at $time $vout $rise] - [wave::at $time $vout $fall]}
}
report::figure pg_edges %d {
    llength [wave::crossings $time $margin 0 rise]
}

report::finish
