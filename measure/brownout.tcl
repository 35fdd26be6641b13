# Power-good through a brown-out of the output, from brownout.raw.
source [file join [file dirname [info script]] measure.tcl]

set usable 0.9

# pg is read as it is, not held low where vout is under the logic floor,
# because its receiver is powered apart from the rail.
set wave [report::load [report::raw_path brownout.raw]]
lassign [report::signals $wave {time v(vout) v(pg) v(event) v(threshold)}] \
    time vout pg event threshold
set stop [lindex $time end]

proc event_start {} {
    global time event
    set rises [wave::crossings $time $event 0.5 rise]
    if {[llength $rises] == 0} {
        wave::fail "the event marker never rises"
    }
    lindex $rises 0
}

# The output is back once it rises through the usable level after its
# lowest point in the event; an output that never fell under it is back
# from the start.
proc back_time {} {
    global time vout stop usable
    set start [event_start]
    set lowest inf
    set lowestTime $start
    foreach t $time value $vout {
        if {$t >= $start && $value < $lowest} {
            set lowest $value
            set lowestTime $t
        }
    }
    if {$lowest >= $usable} {
        return $start
    }
    set rises [wave::crossings $time $vout $usable rise $lowestTime]
    if {[llength $rises] == 0} {
        return inf
    }
    lindex $rises 0
}

# BEFORE THE EVENT
report::figure pg_before %d {
    set start [event_start]
    expr {[wave::at $time $pg $start] > 0.7 * [wave::at $time $vout $start]}
}

# THE FALL
report::figure vout_min_v %.4f {
    wave::extreme $time $vout [event_start] $stop min
}
report::figure dead_us %.4f {
    set start [event_start]
    set falling [wave::at $time $threshold $start]
    expr {[wave::time_high_under $time $pg 0.3 $vout $falling $start] * 1e6}
}

# RECOVERY
# pg is high at the event's start, so it must fall before a rise counts.
report::figure recovered %d {
    set back [back_time]
    set rises [wave::edge_times $time $pg $vout 0.3 0.7 [event_start] 0]
    set late [lmap edge $rises {if {$edge < $back} continue; set edge}]
    expr {[llength $late] > 0}
}

report::finish
