# Power-good thresholds, decision and ready level from pg.raw.
source [file join [file dirname [info script]] measure.tcl]

set wave [report::load [report::raw_path pg.raw]]
lassign [report::signals $wave {time v(vout) v(pg) v(vref) v(ready) v(pgb) v(room)}] \
    time vout pg vref ready pgb room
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

# ready is taken from vout = 0.5 V on, because below that the logic that
# drives it cannot hold a level and it follows the supply. Its release is
# its last rise through half of vout before vout first comes within 2 % of
# its highest value, so a ready that follows a fast power-up and drops again
# is released where it rises for good. A ready already high at 0.5 V that
# never drops is taken as released there.
proc ready_time {} {
    global time vout ready
    set powered [wave::first_crossing $time $vout 0.5 rise]
    set top [wave::extreme $time $vout [lindex $time 0] [lindex $time end] max]
    set reached [wave::first_crossing $time $vout [expr {0.98 * $top}] rise $powered]
    set margin [wave::difference $ready [wave::scaled $vout 0.5]]
    set rises [wave::crossings $time $margin 0 rise $powered]
    set rises [lmap edge $rises {if {$edge > $reached} continue; set edge}]
    if {[llength $rises] > 0} {
        return [lindex $rises end]
    }
    if {[wave::at $time $ready $powered] > 0.25} {
        return $powered
    }
    wave::first_crossing $time $margin 0 rise $powered
}

# The comparator's replica branch drives room high once it outruns room's
# sink, which is taken as the sign that the comparator has headroom (room
# above half of vout). This is a proxy, not the input pair's own headroom.
# The headroom level is the vout from which it holds up to the decision.
proc headroom_time {} {
    global time vout pgb room
    set decided [wave::decision $time $pgb $vout [rise_time]]
    set margin [wave::difference $room [wave::half_supply $vout]]
    if {[wave::at $time $margin $decided] <= 0} {
        wave::absent "the comparator has no headroom at its decision"
    }
    set rises [wave::crossings $time $margin 0 rise]
    set rises [lmap edge $rises {if {$edge > $decided} continue; set edge}]
    if {[llength $rises] == 0} {
        return [lindex $time 0]
    }
    lindex $rises end
}

# THRESHOLDS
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
report::figure decide_v %.4f {
    wave::at $time $vout [wave::decision $time $pgb $vout [rise_time]]
}

# DIP
# The lowest pg in volts once it has fully risen (0.9 of vout), over the
# samples where vout is at or above 0.8 V, the bottom of the rising
# threshold's window. On the dip case this is the pin through the dip; on
# the ramps it is pg just before the falling ramp passes 0.8 V.
report::figure dip_low_v %.4f {
    set risen [wave::first_crossing $time [wave::difference $pg [wave::scaled $vout 0.9]] 0 rise]
    set lowest {}
    foreach t $time level $vout value $pg {
        if {$t >= $risen && $level >= 0.8 && ($lowest eq "" || $value < $lowest)} {
            set lowest $value
        }
    }
    if {$lowest eq ""} {
        wave::absent "vout is under 0.8 V once pg has risen"
    }
    set lowest
}

# READY
# The settled reference is its mean over the samples where vout is within
# 2 % of its highest value (the hold of the ramp, or the settled weak supply).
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
    expr {100.0 * abs([wave::at $time $vref [ready_time]] - $final) / $final}
}
report::figure ready_v %.4f {
    wave::at $time $vout [ready_time]
}
report::figure headroom_v %.4f {
    wave::at $time $vout [headroom_time]
}
report::figure ready_margin_v %.4f {
    expr {[wave::at $time $vout [ready_time]] - [wave::at $time $vout [headroom_time]]}
}

report::finish
