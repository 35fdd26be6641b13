# Writes the synthetic raw files that the measurement and fit tests read, into
# this folder. Generated at test time; the .raw files are not committed.
set folder [file dirname [file normalize [info script]]]

proc write_raw {path names columns {format binary}} {
    set count [llength $names]
    set points [llength [lindex $columns 0]]
    set handle [open $path wb]
    puts -nonewline $handle "Title: synthetic case for the measurement tests\n"
    puts -nonewline $handle "Date: none\nPlotname: Transient Analysis\nFlags: real\n"
    puts -nonewline $handle "No. Variables: $count\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        set kind [expr {$name eq "time" ? "time" : [string match i(* $name] ? "current" : "voltage"}]
        puts -nonewline $handle "\t$index\t$name\t$kind\n"
        incr index
    }
    if {$format eq "binary"} {
        puts -nonewline $handle "Binary:\n"
        for {set point 0} {$point < $points} {incr point} {
            foreach column $columns {
                puts -nonewline $handle [binary format q [lindex $column $point]]
            }
        }
    } else {
        puts -nonewline $handle "Values:\n"
        for {set point 0} {$point < $points} {incr point} {
            puts -nonewline $handle " $point"
            foreach column $columns {
                puts -nonewline $handle "\t[format %.12e [lindex $column $point]]\n"
            }
        }
    }
    close $handle
}

proc samples {stop step body} {
    set values {}
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        lappend values [uplevel 1 [list apply [list t $body]] $t]
    }
    return $values
}

# START-UP: vout 1.2 V (1 - exp(-t/1us)), pg switched to vout at 5 us,
# the driver input pgb following vout, with a power-up dip from 0.5 to
# 0.6 us, until it falls at 4 us,
# vref 0.3 V (1 - exp(-t/2us)), 30 MHz gates 0.4 V around 0.2 V
proc startup_case {path phase {pgTime 5e-6} {format binary} {pgbTime 4e-6}} {
    set pi 3.141592653589793
    set stop 20e-6
    set step 1e-9
    set time [samples $stop $step {set t}]
    set vout [samples $stop $step {expr {1.2 * (1 - exp(-$t / 1e-6))}}]
    set vin [samples $stop $step {expr {0.195}}]
    set iin [samples $stop $step {expr {200e-6}}]
    set iload [samples $stop $step {expr {1e-6}}]
    set pg [samples $stop $step [list expr "\$t >= $pgTime ? 1.2 * (1 - exp(-\$t / 1e-6)) : 0.0"]]
    set vref [samples $stop $step {expr {0.3 * (1 - exp(-$t / 2e-6))}}]
    set pgb [samples $stop $step [list expr "\$t >= $pgbTime || (\$t >= 0.5e-6 && \$t < 0.6e-6) ? 0.0 : 1.2 * (1 - exp(-\$t / 1e-6))"]]
    set g1 [samples $stop $step [list expr "0.2 + 0.4 * sin(2 * $pi * 30e6 * \$t)"]]
    set g2 [samples $stop $step [list expr "0.2 + 0.4 * sin(2 * $pi * 30e6 * \$t - $phase * $pi / 180)"]]
    write_raw $path {time v(vout) v(vin) i(vsense) i(vload) v(pg) v(vref) v(pgb) v(g1) v(g2)} \
        [list $time $vout $vin $iin $iload $pg $vref $pgb $g1 $g2] $format
}

# DEAD START: the output wanders a few mV about zero and pg stays low, as at 100 mV
proc dead_case {path} {
    set pi 3.141592653589793
    set stop 20e-6
    set step 1e-9
    set time [samples $stop $step {set t}]
    set vout [samples $stop $step [list expr "0.012 * sin(2 * $pi * \$t / 3e-6)"]]
    set flat [samples $stop $step {expr {0.0}}]
    set vin [samples $stop $step {expr {0.1}}]
    set iin [samples $stop $step {expr {100e-6}}]
    set g1 [samples $stop $step [list expr "0.1 + 0.2 * sin(2 * $pi * 20e6 * \$t)"]]
    set g2 [samples $stop $step [list expr "0.1 - 0.2 * sin(2 * $pi * 20e6 * \$t)"]]
    write_raw $path {time v(vout) v(vin) i(vsense) i(vload) v(pg) v(vref) v(pgb) v(g1) v(g2)} \
        [list $time $vout $vin $iin $flat $flat $flat $vout $g1 $g2]
}

# PG RAMP: 0.01 V/us up to 1.05 V, hold 5 us, down to 0.7 V; pg follows vout
# above 0.86 V rising and drops below 0.76 V falling; vref 0.3 V
# (1 - exp(-t/20us)) and ready rising to vout at readyTime; the driver input
# pgb falls at decideTime until pg falls, with a power-up dip from 20 to
# 20.5 us; the replica (room) passes half of vout at vout = 0.65 V, as a
# straight line so that the crossing interpolates exactly
proc pg_case {path rise fall {format binary} {readyTime 60e-6} {decideTime 84e-6} {roomLevel 0.65} {glitch 0}} {
    set step 10e-9
    set time {}
    set vout {}
    set pg {}
    set vref {}
    set ready {}
    set pgb {}
    set room {}
    set high 0
    for {set index 0} {$index * $step <= 140e-6} {incr index} {
        set t [expr {$index * $step}]
        if {$t <= 105e-6} {
            set v [expr {$t * 1e4}]
        } elseif {$t <= 110e-6} {
            set v 1.05
        } else {
            set v [expr {1.05 - ($t - 110e-6) * 1e4}]
        }
        if {!$high && $v >= $rise && $t <= 105e-6} {
            set high 1
        } elseif {$high && $v <= $fall && $t > 110e-6} {
            set high 0
        }
        lappend time $t
        lappend vout $v
        lappend pg [expr {$high ? $v : 0.0}]
        lappend vref [expr {0.3 * (1 - exp(-$t / 20e-6))}]
        lappend ready [expr {$t >= $readyTime || ($glitch && $t < 55e-6) ? $v : 0.0}]
        if {$t >= $decideTime} {
            set decided [expr {$t <= 105e-6 || $high}]
        } else {
            set decided [expr {$t >= 20e-6 && $t < 20.5e-6}]
        }
        lappend pgb [expr {$decided ? 0.0 : $v}]
        lappend room [expr {0.5 * $v + ($v - $roomLevel)}]
    }
    write_raw $path {time v(vout) v(pg) v(vref) v(ready) v(pgb) v(room)} \
        [list $time $vout $pg $vref $ready $pgb $room] $format
}

# PG EDGES: a slow pg edge with 20 mV of supply ripple, and pg that drops
# back to 0 for 2 us after its first rise
proc edge_case {path chatter} {
    set pi 3.141592653589793
    set stop 20e-6
    set step 2e-9
    set time [samples $stop $step {set t}]
    set vout [samples $stop $step [list expr "1.2 + 0.02 * sin(2 * $pi * 22e6 * \$t)"]]
    if {$chatter} {
        set body {expr {$t < 4e-6 || ($t > 8e-6 && $t < 10e-6) ? 0.0 : 1.2}}
    } else {
        set body {expr {$t < 4e-6 ? 0.0 : min(1.2, ($t - 4e-6) * 0.15e6)}}
    }
    set pg [samples $stop $step $body]
    set vref [samples $stop $step {expr {0.3}}]
    set pgb [samples $stop $step {expr {$t < 3e-6 ? 1.2 : 0.0}}]
    set room $vout
    write_raw $path {time v(vout) v(pg) v(vref) v(ready) v(pgb) v(room)} [list $time $vout $pg $vref $vout $pgb $room]
}

# PG DIP: vout rises to 1.4 V in 2 us and dips at 1 V/us to 0.85 V from 40
# to 43.1 us; pg follows vout with a 2 us rise from 10 us, so it is fully
# up (0.9 of vout) at 14.605 us. shape is hold (pg follows vout through the
# dip), sag (pg 50 mV under vout in the dip's hold), droop (pg follows the
# dip and sags to 0.75 V at 55 us) or chatter (pg at 0 from 41 to 42 us)
proc dip_case {path shape} {
    set stop 68e-6
    set step 10e-9
    set time [samples $stop $step {set t}]
    set vout [lmap t $time {
        expr {$t < 2e-6 ? 0.7e6 * $t
            : $t < 40e-6 ? 1.4
            : $t < 40.55e-6 ? 1.4 - 1e6 * ($t - 40e-6)
            : $t < 42.55e-6 ? 0.85
            : $t < 43.1e-6 ? 0.85 + 1e6 * ($t - 42.55e-6)
            : 1.4}
    }]
    set pg {}
    foreach t $time v $vout {
        set value [expr {$t < 10e-6 ? 0.0 : $v * (1 - exp(-($t - 10e-6) / 2e-6))}]
        switch $shape {
            sag {
                if {$t >= 40.55e-6 && $t < 42.55e-6} {
                    set value [expr {$value - 0.05}]
                }
            }
            droop {
                set value [expr {min($value, 0.75 + 0.65e6 * abs($t - 55e-6))}]
            }
            chatter {
                if {$t >= 41e-6 && $t < 42e-6} {
                    set value 0.0
                }
            }
        }
        lappend pg $value
    }
    set vref [lmap t $time {expr {0.3 * (1 - exp(-$t / 2e-6))}}]
    set ready [lmap t $time v $vout {expr {$t >= 8e-6 ? $v : 0.0}}]
    set pgb [lmap t $time v $vout {expr {$t >= 9e-6 ? 0.0 : $v}}]
    set room [lmap v $vout {expr {0.5 * $v + ($v - 0.65)}}]
    write_raw $path {time v(vout) v(pg) v(vref) v(ready) v(pgb) v(room)} \
        [list $time $vout $pg $vref $ready $pgb $room]
}

# PG WINDOW: the static mode's shape at 0.01 V/us: vout to 0.7 V in
# 0.3 us, held to 30 us, up to 1.0 V, held 5 us, down to 0.6 V; pg follows
# vout above 0.86 V rising and drops below 0.74 V falling; ready at 10 us;
# pgb falls at 0.85 V and rises with the fall of pg; room passes
# half of vout at vout = 0.65 V
proc window_case {path} {
    set stop 106e-6
    set step 20e-9
    set time {}
    set vout {}
    set pg {}
    set pgb {}
    set high 0
    set decided 0
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        set v [expr {$t < 0.3e-6 ? 0.7 * $t / 0.3e-6
            : $t < 30e-6 ? 0.7
            : $t < 60e-6 ? 0.7 + 1e4 * ($t - 30e-6)
            : $t < 65e-6 ? 1.0
            : 1.0 - 1e4 * ($t - 65e-6)}]
        if {$t < 65e-6} {
            if {$v >= 0.85 && $t >= 30e-6} {
                set decided 1
            }
            if {$v >= 0.86 && $t >= 30e-6} {
                set high 1
            }
        } elseif {$v <= 0.74} {
            set high 0
            set decided 0
        }
        lappend time $t
        lappend vout $v
        lappend pg [expr {$high ? $v : 0.0}]
        lappend pgb [expr {$decided ? 0.0 : $v}]
    }
    set vref [lmap t $time {expr {0.3 * (1 - exp(-$t / 2e-6))}}]
    set ready [lmap t $time v $vout {expr {$t >= 10e-6 ? $v : 0.0}}]
    set room [lmap v $vout {expr {0.5 * $v + ($v - 0.65)}}]
    write_raw $path {time v(vout) v(pg) v(vref) v(ready) v(pgb) v(room)} \
        [list $time $vout $pg $vref $ready $pgb $room]
}

# SUPPLY: vout to 1.0 V in 10 us; the current is 800 nA to 270 us, falls
# linearly to 300 nA at 290 us and holds to 300 us, so the last 20 us
# average 362.5 nA (the last 10 us 300 nA, the last 30 us 466.7 nA); pg
# follows vout from 30 us, or a fifth of it; sign -1 reverses the current
proc supply_case {path {pgShare 1.0} {sign 1}} {
    set time [samples 300e-6 0.1e-6 {set t}]
    set vout [lmap t $time {expr {min(1.0, $t / 10e-6)}}]
    set current [lmap t $time {
        expr {$sign * ($t < 270e-6 ? 800e-9 : $t < 290e-6 ? 800e-9 - 25e-3 * ($t - 270e-6) : 300e-9)}
    }]
    set pg [lmap t $time v $vout [list expr "\$t < 30e-6 ? 0.0 : $pgShare * \$v"]]
    write_raw $path {time v(vout) v(pg) i(vsense)} [list $time $vout $pg $current]
}

# BROWN-OUT: vout to 1.4 V in 5 us, falls at 0.675 V/us from 25 us to
# 0.05 V at 27 us (through 0.8 V at 25.889 us, 0.7 V at 26.037 us), holds
# with a 1 us wide dip to 0.02 V centred at lowTime, and rises at the same
# rate from 40 us to 1.4 V at 42 us (through 0.7 V at 40.963 us, 0.9 V at
# 41.259 us). The event marker rises at 25 us; the threshold is vfall.
# shape: good (pg at 1.4 V from 10 us, 0 from 27 us, vout from 50 us),
# stuck (pg decays from 1.4 V with 10 us from 25 us, under 0.3 V at
# 40.404 us, 0 from 42 us, vout from 55 us), early (as good, but vout again
# from 41 us, when vout is 0.725 V), none (as good, never again), unready
# (0 until 50 us, vout after), noevent (good, with the marker held at 0)
proc brownout_vout {t lowTime} {
    if {$t < 5e-6} {return [expr {1.4 * $t / 5e-6}]}
    if {$t < 25e-6} {return 1.4}
    if {$t < 27e-6} {return [expr {1.4 - 0.675e6 * ($t - 25e-6)}]}
    if {$t < 40e-6} {return [expr {min(0.05, 0.02 + 0.06e6 * abs($t - $lowTime))}]}
    if {$t < 42e-6} {return [expr {0.05 + 0.675e6 * ($t - 40e-6)}]}
    return 1.4
}

proc brownout_case {path shape {vfall 0.7} {lowTime 30e-6}} {
    set stop 65e-6
    set step 5e-9
    set time [samples $stop $step {set t}]
    set vout [lmap t $time {brownout_vout $t $lowTime}]
    set pg {}
    foreach t $time v $vout {
        switch $shape {
            good - noevent {set value [expr {$t < 10e-6 ? 0.0 : $t < 27e-6 ? 1.4 : $t < 50e-6 ? 0.0 : $v}]}
            stuck {
                set value [expr {$t < 10e-6 ? 0.0 : $t < 25e-6 ? 1.4
                    : $t < 42e-6 ? 1.4 * exp(-($t - 25e-6) / 10e-6) : $t < 55e-6 ? 0.0 : $v}]
            }
            early {set value [expr {$t < 10e-6 ? 0.0 : $t < 27e-6 ? 1.4 : $t < 41e-6 ? 0.0 : $v}]}
            none {set value [expr {$t < 10e-6 ? 0.0 : $t < 27e-6 ? 1.4 : 0.0}]}
            unready {set value [expr {$t < 50e-6 ? 0.0 : $v}]}
        }
        lappend pg $value
    }
    set rise [expr {$shape eq "noevent" ? 1.0 : 25e-6}]
    set event [lmap t $time {expr {$t < $rise ? 0.0 : min(1.0, ($t - $rise) / 10e-9)}}]
    set threshold [lmap t $time {set vfall}]
    write_raw $path {time v(vout) v(vin) v(pg) v(event) v(threshold)} \
        [list $time $vout [lmap t $time {expr {0.2}}] $pg $event $threshold]
}

# NO LOAD: overshoot to a peak then settle, with the peak early or late
proc noload_case {path peakTime} {
    set stop 20e-6
    set step 5e-9
    set time [samples $stop $step {set t}]
    set vout [samples $stop $step [list expr "1.5 + 0.2 * exp(-pow((\$t - $peakTime) / 1e-6, 2))"]]
    write_raw $path {time v(vout)} [list $time $vout]
}

# OSCILLATOR STANDING CURRENT: 0.7 mA into four stages
proc esro_case {path} {
    set time [samples 1e-6 1e-9 {set t}]
    set vin [samples 1e-6 1e-9 {expr {0.199}}]
    set current [samples 1e-6 1e-9 {expr {7e-4}}]
    write_raw $path {time v(vin) i(vsense)} [list $time $vin $current]
}

# PUMP: node levels with end steps of 0.1 V and the smallest middle step,
# 0.25 V, at stage 3 or stage 7
proc pump_case {path steps} {
    set time [samples 2e-6 1e-9 {set t}]
    set names {time v(vin)}
    set level 0.2
    set columns [list $time [lmap t $time {set level}]]
    set index 1
    foreach step $steps {
        set level [expr {$level + $step}]
        lappend names [expr {$index < 9 ? "v(xpump.n$index)" : "v(vout)"}]
        lappend columns [lmap t $time {expr {$level + 0.01 * sin(6.283185307179586 * 30e6 * $t)}}]
        incr index
    }
    write_raw $path $names $columns
}

# CLAMP: 10 nA/V of leakage and 100 uA/V above 1.5 V
proc clamp_case {path} {
    set vout [samples 2.0 0.005 {set t}]
    set current [lmap v $vout {expr {1e-8 * $v + 1e-4 * max(0.0, $v - 1.5)}}]
    write_raw $path {v(v-sweep) v(vout) i(iclamp)} [list $vout $vout $current]
}

# CLAMP ON A RAMP: 0.1 V/us from 1.0 V with ripple, sinking 10 nA plus 100 uA/V above the knee
proc clampramp_case {path knee} {
    set time [samples 6e-6 1e-9 {set t}]
    set ramp [lmap t $time {expr {1.0 + 1e5 * $t}}]
    set vout [lmap t $time v $ramp {expr {$v + 0.02 * sin(6.283185307179586 * 40e6 * $t)}}]
    set current [lmap v $vout {expr {1e-8 + 1e-4 * max(0.0, $v - $knee)}}]
    write_raw $path {time v(ramp) v(vout) iclamp} [list $time $ramp $vout $current]
}

# DIODE: Shockley diode swept from -0.1 to 0.5 V in 5 mV steps. names gives
# the vd and id vectors, after the sweep vector when there are three; fault
# is none, negated (id), reversed (id against the sweep) or descending (the
# sweep run from 0.5 V down).
proc diode_case {path names isat n celsius {format binary} {fault none}} {
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set vd {}
    for {set index 0} {$index <= 120} {incr index} {
        lappend vd [expr {($index - 20) / 200.0}]
    }
    set id [lmap v $vd {expr {$isat * (exp($v / ($n * $thermal)) - 1.0)}}]
    switch $fault {
        negated {set id [lmap i $id {expr {-$i}}]}
        reversed {set id [lreverse $id]}
        descending {
            set vd [lreverse $vd]
            set id [lreverse $id]
        }
    }
    set columns [list $vd $id]
    if {[llength $names] == 3} {
        set columns [list $vd $vd $id]
    }
    write_raw $path $names $columns $format
}

esro_case [file join $folder esro_standing.raw]
pump_case [file join $folder pump_early_min.raw] {0.1 0.3 0.25 0.3 0.3 0.3 0.3 0.3 0.1}
pump_case [file join $folder pump_late_min.raw] {0.1 0.3 0.3 0.3 0.3 0.3 0.25 0.3 0.1}
clamp_case [file join $folder clamp_sweep.raw]
clampramp_case [file join $folder clampramp_knee.raw] 1.5
clampramp_case [file join $folder clampramp_none.raw] 2.5
startup_case [file join $folder startup_antiphase.raw] 180
startup_case [file join $folder startup_quadrature.raw] 90 5e-6 ascii
startup_case [file join $folder startup_leading.raw] 270
startup_case [file join $folder startup_no_pg.raw] 180 1.0 binary 1.0
startup_case [file join $folder startup_early_pg.raw] 180 0.5e-6
dead_case [file join $folder startup_dead.raw]
pg_case [file join $folder pg_ramp.raw] 0.86 0.76
pg_case [file join $folder pg_ramp_ascii.raw] 0.86 0.76 ascii
pg_case [file join $folder pg_late_ready.raw] 0.86 0.76 binary 90e-6
pg_case [file join $folder pg_late_decision.raw] 0.86 0.76 binary 60e-6 87e-6
pg_case [file join $folder pg_no_room.raw] 0.86 0.76 binary 60e-6 84e-6 2.0
# ready follows the supply up to 0.55 V, drops and is released at 90 us
pg_case [file join $folder pg_ready_glitch.raw] 0.86 0.76 binary 90e-6 84e-6 0.65 1
edge_case [file join $folder pg_slow_edge.raw] 0
edge_case [file join $folder pg_chatter.raw] 1
dip_case [file join $folder pg_dip_hold.raw] hold
dip_case [file join $folder pg_dip_sag.raw] sag
dip_case [file join $folder pg_dip_droop.raw] droop
dip_case [file join $folder pg_dip_chatter.raw] chatter
window_case [file join $folder pg_window.raw]
supply_case [file join $folder supply_settled.raw]
supply_case [file join $folder supply_pg_low.raw] 0.2
supply_case [file join $folder supply_reversed.raw] 1.0 -1
brownout_case [file join $folder brownout_good.raw] good
brownout_case [file join $folder brownout_good_080.raw] good 0.8
brownout_case [file join $folder brownout_stuck.raw] stuck 0.7 38e-6
brownout_case [file join $folder brownout_early.raw] early
brownout_case [file join $folder brownout_none.raw] none
brownout_case [file join $folder brownout_unready.raw] unready
brownout_case [file join $folder brownout_no_event.raw] noevent
noload_case [file join $folder noload_early.raw] 4e-6
noload_case [file join $folder noload_late.raw] 16e-6

# GARBLED FILES
set handle [open [file join $folder pg_ramp.raw] rb]
set whole [read $handle]
close $handle
set handle [open [file join $folder truncated.raw] wb]
puts -nonewline $handle [string range $whole 0 [expr {[string length $whole] / 2}]]
close $handle
set handle [open [file join $folder no_data.raw] wb]
puts -nonewline $handle [string range $whole 0 [expr {[string first "Binary:" $whole] - 1}]]
close $handle
set handle [open [file join $folder not_a_number.raw] wb]
puts -nonewline $handle "Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\nValues:\n 0\t0.0\n\t1.0\n 1\t1e-6\n\tbanana\n"
close $handle
set handle [open [file join $folder complex.raw] wb]
puts -nonewline $handle "Title: x\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(vout)\tvoltage\nValues:\n 0\t1.0,0.0\n\t1.0,0.0\n"
close $handle
pg_case [file join $folder pg_missing_signal.raw] 0.86 0.76
set handle [open [file join $folder pg_missing_signal.raw] rb]
set text [read $handle]
close $handle
set handle [open [file join $folder pg_missing_signal.raw] wb]
puts -nonewline $handle [string map {v(pg) v(xx)} $text]
close $handle

# MISSING NEW SIGNALS: the pg ramp without v(ready), v(pgb) or v(room), the
# start-up without v(pgb), the supply without its current, the brown-out
# without its event marker or threshold
foreach {source target from} {
    pg_ramp.raw pg_missing_ready.raw v(ready)
    pg_ramp.raw pg_missing_pgb.raw v(pgb)
    pg_ramp.raw pg_missing_room.raw v(room)
    startup_antiphase.raw startup_missing_pgb.raw v(pgb)
    supply_settled.raw supply_missing_current.raw i(vsense)
    brownout_good.raw brownout_missing_event.raw v(event)
    brownout_good.raw brownout_missing_threshold.raw v(threshold)
} {
    set handle [open [file join $folder $source] rb]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder $target] wb]
    puts -nonewline $handle [string map [list $from v(xx)] $text]
    close $handle
}

# DIODE FITS
set swept {v(v-sweep) v(vd) i(id)}
diode_case [file join $folder diode_27c.raw] $swept 40e-12 1.12 27
diode_case [file join $folder diode_27c_ascii.raw] {vd id} 40e-12 1.12 27 ascii
diode_case [file join $folder diode_70c.raw] $swept 500e-12 1.05 70
diode_case [file join $folder diode_negated.raw] $swept 40e-12 1.12 27 binary negated
diode_case [file join $folder diode_reversed.raw] $swept 40e-12 1.12 27 binary reversed
diode_case [file join $folder diode_descending.raw] $swept 40e-12 1.12 27 binary descending
diode_case [file join $folder diode_swapped.raw] {v(v-sweep) i(id) v(vd)} 40e-12 1.12 27
diode_case [file join $folder diode_no_vd.raw] {v(v-sweep) v(anode) i(id)} 40e-12 1.12 27
diode_case [file join $folder diode_no_id.raw] {v(v-sweep) v(vd) i(vin)} 40e-12 1.12 27

# GARBLED DIODE FILES: data cut short, and a point count that is not a number
foreach {source target} {diode_27c.raw diode_truncated.raw diode_27c_ascii.raw diode_truncated_ascii.raw} {
    set handle [open [file join $folder $source] rb]
    set whole [read $handle]
    close $handle
    set handle [open [file join $folder $target] wb]
    puts -nonewline $handle [string range $whole 0 [expr {[string length $whole] * 2 / 3}]]
    close $handle
}
set handle [open [file join $folder diode_27c.raw] rb]
set whole [read $handle]
close $handle
set handle [open [file join $folder diode_bad_count.raw] wb]
puts -nonewline $handle [regsub {No\. Points: \d+} $whole {No. Points: many}]
close $handle

# RING: two gates 180 degrees apart, 0.35 V around 0.25 V at 20 MHz, for 2 us
set time [samples 2e-6 0.5e-9 {set t}]
write_raw [file join $folder ring_20mhz.raw] {time v(g1) v(g2)} [list $time \
    [lmap t $time {expr {0.25 + 0.35 * sin(6.283185307179586 * 20e6 * $t)}}] \
    [lmap t $time {expr {0.25 - 0.35 * sin(6.283185307179586 * 20e6 * $t)}}]]

# DEVICE: drain current 1 mA + 1.5 mS (vg - 0.2 V) over three points
write_raw [file join $folder device_line.raw] {v(gate) id} [list {0.195 0.2 0.205} \
    [lmap v {0.195 0.2 0.205} {expr {1e-3 + 1.5e-3 * ($v - 0.2)}}]]
