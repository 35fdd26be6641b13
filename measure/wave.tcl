# Measurements on sampled waveforms (time list, value list).
namespace eval wave {
    # Supply below which no logic level exists
    variable floor 0.1
}

proc wave::fail {message} {
    return -code error -errorcode {WAVE UNMEASURED} $message
}

# An event that did not happen in the run (a level never crossed, no
# oscillation) is a result, not a broken measurement.
proc wave::absent {message} {
    return -code error -errorcode {WAVE ABSENT} $message
}

proc wave::check {time values} {
    if {[llength $time] < 2 || [llength $time] != [llength $values]} {
        wave::fail "waveform has [llength $time] times and [llength $values] values"
    }
}

proc wave::same_length {first second} {
    if {[llength $first] != [llength $second]} {
        wave::fail "signals differ in length"
    }
}

# Times where values cross level, linearly interpolated. direction is rise,
# fall or either; a rising crossing starts strictly below the level.
proc wave::crossings {time values level direction {after -inf}} {
    wave::check $time $values
    set found {}
    set previousTime [lindex $time 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach t [lrange $time 1 end] value [lrange $values 1 end] {
        set current [expr {$value - $level}]
        set rising [expr {$previous < 0 && $current >= 0}]
        set falling [expr {$previous > 0 && $current <= 0}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set crossing [expr {$previousTime + ($t - $previousTime) * $previous / ($previous - $current)}]
            if {$crossing >= $after} {
                lappend found $crossing
            }
        }
        set previousTime $t
        set previous $current
    }
    return $found
}

proc wave::first_crossing {time values level direction {after -inf}} {
    set found [wave::crossings $time $values $level $direction $after]
    if {[llength $found] == 0} {
        wave::absent "no $direction crossing of $level"
    }
    return [lindex $found 0]
}

proc wave::difference {first second} {
    wave::same_length $first $second
    lmap a $first b $second {expr {$a - $b}}
}

proc wave::scaled {values factor} {
    lmap value $values {expr {$value * $factor}}
}

proc wave::product {first second} {
    wave::same_length $first $second
    lmap a $first b $second {expr {$a * $b}}
}

# Rising edges of a logic signal against its own supply: an edge counts
# when the signal passes high * supply after it was last below low * supply,
# so ripple on a slow edge is not taken for chatter. The signal is taken as
# low at the start, so one that tracks its supply from power-up counts.
proc wave::edges {time values supply {low 0.3} {high 0.7}} {
    llength [wave::edge_times $time $values $supply $low $high]
}

# Times of the edges that wave::edges counts, from the sample at or after
# after. With armed 0 the signal is taken as high there, so it must first
# fall below low * supply.
proc wave::edge_times {time values supply {low 0.3} {high 0.7} {after -inf} {armed 1}} {
    wave::check $time $values
    wave::same_length $values $supply
    set found {}
    foreach t $time value $values level $supply {
        if {$t < $after} {
            continue
        }
        if {$value < $low * $level} {
            set armed 1
        } elseif {$armed && $level > 0 && $value > $high * $level} {
            lappend found $t
            set armed 0
        }
    }
    return $found
}

# A logic output as seen by its receiver: held at 0 while its supply is
# below the floor, where no logic level is defined.
proc wave::logic {values supply} {
    variable floor
    wave::same_length $values $supply
    lmap value $values level $supply {expr {$level < $floor ? 0.0 : $value}}
}

# Half of a supply, taken at the floor while the supply is below it. A logic
# output held low there then stays under it, even where the supply itself
# wanders about zero.
proc wave::half_supply {supply} {
    variable floor
    lmap level $supply {expr {0.5 * max($level, $floor)}}
}

# Time during which a logic signal is above half its supply while that
# supply lies between the floor and level.
proc wave::time_high {time values supply level} {
    variable floor
    wave::check $time $values
    wave::same_length $values $supply
    set total 0.0
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] value [lrange $values 1 end] supplyValue [lrange $supply 1 end] {
        if {$supplyValue >= $floor && $supplyValue < $level && $value > 0.5 * $supplyValue} {
            set total [expr {$total + $t - $previous}]
        }
        set previous $t
    }
    return $total
}

# Time after a given time during which a signal is above an absolute level
# while its supply is below supplyLevel (a pin left high on a collapsed
# rail).
proc wave::time_high_under {time values level supply supplyLevel {after -inf}} {
    wave::check $time $values
    wave::same_length $values $supply
    set total 0.0
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] value [lrange $values 1 end] supplyValue [lrange $supply 1 end] {
        if {$previous >= $after && $value > $level && $supplyValue < $supplyLevel} {
            set total [expr {$total + $t - $previous}]
        }
        set previous $t
    }
    return $total
}

# The comparator's decision reaches the pad driver when its input pgb falls,
# several us before the slow pad crosses half the supply. pgb can dip at
# power-up, so the decision is the last fall of pgb before the pad rises,
# and pgb must still be low when the pad rises.
proc wave::decision {time pgb supply padRise} {
    set margin [wave::difference $pgb [wave::scaled $supply 0.5]]
    set falls [wave::crossings $time $margin 0 fall]
    set falls [lmap edge $falls {if {$edge > $padRise} continue; set edge}]
    if {[llength $falls] == 0} {
        wave::fail "pgb never falls before the pad rises"
    }
    set decided [lindex $falls end]
    set rises [wave::crossings $time $margin 0 rise $decided]
    if {[llength $rises] > 0 && [lindex $rises 0] <= $padRise} {
        wave::fail "pgb is high when the pad rises"
    }
    return $decided
}

# Value at time t, linearly interpolated.
proc wave::at {time values t} {
    wave::check $time $values
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        wave::fail "time $t outside the run"
    }
    set index [lsearch -sorted -real -bisect $time $t]
    if {$index >= [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# Time average from start to stop (trapezoidal, over uneven steps).
proc wave::mean {time values start stop} {
    wave::check $time $values
    if {$stop <= $start || $start < [lindex $time 0] || $stop > [lindex $time end]} {
        wave::fail "window $start to $stop outside the run"
    }
    set area 0.0
    set previousTime $start
    set previous [wave::at $time $values $start]
    set first [expr {[lsearch -sorted -real -bisect $time $start] + 1}]
    foreach t [lrange $time $first end] value [lrange $values $first end] {
        if {$t >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous) * ($t - $previousTime)}]
        set previousTime $t
        set previous $value
    }
    set last [wave::at $time $values $stop]
    set area [expr {$area + 0.5 * ($last + $previous) * ($stop - $previousTime)}]
    expr {$area / ($stop - $start)}
}

proc wave::extreme {time values start stop which} {
    wave::check $time $values
    set best {}
    foreach t $time value $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {$best eq "" || ($which eq "max" && $value > $best) || ($which eq "min" && $value < $best)} {
            set best $value
        }
    }
    if {$best eq ""} {
        wave::fail "no sample between $start and $stop"
    }
    return $best
}

# Oscillation of a against b in a window: frequency, amplitude of a, and
# the delay from a rising edge of a to the next rising edge of b in degrees.
proc wave::oscillation {time a b start stop} {
    set levelA [wave::mean $time $a $start $stop]
    set levelB [wave::mean $time $b $start $stop]
    set edgesA [wave::crossings $time $a $levelA rise $start]
    set edgesB [wave::crossings $time $b $levelB rise $start]
    set edgesA [lmap edge $edgesA {if {$edge > $stop} continue; set edge}]
    set edgesB [lmap edge $edgesB {if {$edge > $stop} continue; set edge}]
    if {[llength $edgesA] < 3} {
        wave::absent "fewer than three cycles between $start and $stop"
    }
    set period [expr {([lindex $edgesA end] - [lindex $edgesA 0]) / ([llength $edgesA] - 1)}]

    set sumCos 0.0
    set sumSin 0.0
    set pairs 0
    foreach edge $edgesA {
        set index [lsearch -real -sorted -bisect $edgesB $edge]
        if {$index + 1 >= [llength $edgesB]} {
            break
        }
        set next [lindex $edgesB [expr {$index + 1}]]
        set angle [expr {6.283185307179586 * ($next - $edge) / $period}]
        set sumCos [expr {$sumCos + cos($angle)}]
        set sumSin [expr {$sumSin + sin($angle)}]
        incr pairs
    }
    if {$pairs < 2} {
        wave::absent "no edges of the second signal follow the first"
    }
    set degrees [expr {atan2($sumSin, $sumCos) * 57.29577951308232}]
    if {$degrees < 0} {
        set degrees [expr {$degrees + 360.0}]
    }
    set high [wave::extreme $time $a $start $stop max]
    set low [wave::extreme $time $a $start $stop min]
    dict create frequency [expr {1.0 / $period}] amplitude [expr {($high - $low) / 2.0}] phase $degrees
}
