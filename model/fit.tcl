source [file join [file dirname [file dirname [file normalize [info script]]]] measure raw.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure wave.tcl]

namespace eval fit {
    variable usage "usage: tclsh model/fit.tcl \[-temp CELSIUS\] diode RAWFILE \[VMIN VMAX\]"
    variable boltzmann 1.380649e-23 ;# J/K
    variable charge 1.602176634e-19 ;# C
    variable fewest 5
}

proc fit::fail {path message} {
    return -code error -errorcode {FIT FAILED} "$path: $message"
}

# The named vectors of a raw file, in order. A missing vector fails with the
# file's path.
proc fit::signals {path names} {
    set wave [raw::read $path]
    lmap name $names {
        if {[catch {raw::signal $wave $name} values]} {
            fit::fail $path $values
        }
        set values
    }
}

# Fits I = Isat (exp(V / (n kT/q)) - 1) to the sweep of vd and id between
# vmin and vmax. Returns a dict: isat (A), n, points and rms (of ln id).
proc fit::diode {path {vmin 0.05} {vmax 0.20} {temp 27}} {
    variable boltzmann
    variable charge
    variable fewest

    # ARGUMENTS
    foreach {name value} [list VMIN $vmin VMAX $vmax temperature $temp] {
        if {![string is double -strict $value]} {
            return -code error -errorcode {FIT USAGE} "$name '$value' is not a number"
        }
    }
    if {$vmin <= 0 || $vmax <= $vmin} {
        return -code error -errorcode {FIT USAGE} "window $vmin to $vmax V must start above 0 V and end above its start"
    }
    if {$temp <= -273.15} {
        return -code error -errorcode {FIT USAGE} "temperature $temp C is below absolute zero"
    }
    set thermal [expr {$boltzmann * ($temp + 273.15) / $charge}]

    # SIGNALS
    lassign [fit::signals $path {vd id}] vd id

    # WINDOW
    # Sweep points carry rounding error, so the window is widened by 1 nV to
    # keep the points that sit on its edges.
    set low [expr {$vmin - 1e-9}]
    set high [expr {$vmax + 1e-9}]
    set voltages {}
    set currents {}
    foreach v $vd i $id {
        if {$v >= $low && $v <= $high} {
            if {[llength $voltages] > 0 && $v <= [lindex $voltages end]} {
                fit::fail $path "vd does not rise through the window (falls back to $v V), so it is not the sweep"
            }
            lappend voltages $v
            lappend currents $i
        }
    }
    set span [expr {[llength $voltages] ? [lindex $voltages end] - [lindex $voltages 0] : 0.0}]
    if {$span < 0.5 * ($vmax - $vmin)} {
        fit::fail $path [format "vd covers %.3g V of the window %g to %g V, less than half, so it is not the sweep" \
            $span $vmin $vmax]
    }

    # FORWARD POINTS
    set x {}
    set y {}
    set negative 0
    foreach v $voltages i $currents {
        if {$i > 0} {
            lappend x $v
            lappend y [expr {log($i)}]
        } elseif {$i < 0} {
            incr negative
        }
    }
    set count [llength $x]
    if {$negative > $count} {
        fit::fail $path "id is negative at $negative of [llength $voltages] points in the window, so its sign is swapped"
    }
    if {$count < $fewest} {
        fit::fail $path "only $count points with id > 0 between $vmin and $vmax V, $fewest needed"
    }

    # FIT
    # The first pass fits ln(id) on a line. Each further pass divides the -1
    # term out of id with the last n and fits again, until n settles.
    set n 0.0
    for {set pass 0} {$pass < 100} {incr pass} {
        set sumX 0.0
        set sumY 0.0
        set sumXX 0.0
        set sumXY 0.0
        foreach v $x logCurrent $y {
            if {$n > 0} {
                set logCurrent [expr {$logCurrent - log(1.0 - exp(-$v / ($n * $thermal)))}]
            }
            set sumX [expr {$sumX + $v}]
            set sumY [expr {$sumY + $logCurrent}]
            set sumXX [expr {$sumXX + $v * $v}]
            set sumXY [expr {$sumXY + $v * $logCurrent}]
        }
        set slope [expr {($count * $sumXY - $sumX * $sumY) / ($count * $sumXX - $sumX * $sumX)}]
        if {$slope <= 0} {
            fit::fail $path [format "ln(id) does not rise with vd (slope %.3g per V), so id is reversed" $slope]
        }
        set intercept [expr {($sumY - $slope * $sumX) / $count}]
        set previous $n
        set n [expr {1.0 / ($slope * $thermal)}]
        if {abs($n - $previous) <= 1e-12 * $n} {
            break
        }
    }
    if {abs($n - $previous) > 1e-12 * $n} {
        fit::fail $path "the fit does not settle in $pass passes"
    }

    # RESIDUAL
    set isat [expr {exp($intercept)}]
    set sumSquares 0.0
    foreach v $x logCurrent $y {
        set residual [expr {$logCurrent - log($isat * (exp($v / ($n * $thermal)) - 1.0))}]
        set sumSquares [expr {$sumSquares + $residual * $residual}]
    }
    dict create isat $isat n $n points $count rms [expr {sqrt($sumSquares / $count)}]
}

# The slope of y against x between the ends of a short sweep, for a device's
# conductances.
proc fit::slope {path xName yName} {
    lassign [fit::signals $path [list $xName $yName]] x y
    if {[llength $x] < 2 || [lindex $x end] == [lindex $x 0]} {
        fit::fail $path "$xName does not sweep"
    }
    expr {([lindex $y end] - [lindex $y 0]) / ([lindex $x end] - [lindex $x 0])}
}

# Gate amplitude (half the swing, the mean of two gates) and frequency over
# the last window of a transient.
proc fit::ring {path gates window} {
    set columns [lassign [fit::signals $path [list time {*}$gates]] time]
    set stop [lindex $time end]
    set start [expr {$stop - $window}]
    set amplitudes {}
    foreach gate $gates values $columns {
        if {[catch {wave::oscillation $time $values $values $start $stop} ring]} {
            fit::fail $path "$gate does not oscillate: $ring"
        }
        lappend amplitudes [dict get $ring amplitude]
        lappend frequencies [dict get $ring frequency]
    }
    set count [llength $gates]
    dict create amplitude [expr {[tcl::mathop::+ {*}$amplitudes] / $count}] \
        frequency [expr {[tcl::mathop::+ {*}$frequencies] / $count}]
}

# Writes a DC curve as "x y" lines, the table format of the model's clamp and
# loads.
proc fit::curve {path xName yName output comment} {
    lassign [fit::signals $path [list $xName $yName]] x y
    set handle [open $output w]
    puts $handle "# $comment"
    foreach xValue $x yValue $y {
        puts $handle [format "%.6g %.6e" $xValue $yValue]
    }
    close $handle
    llength $x
}

proc fit::main {arguments} {
    variable usage
    set temp 27
    if {[lindex $arguments 0] eq "-temp"} {
        set temp [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    lassign $arguments command path vmin vmax
    if {$command ne "diode" || [llength $arguments] ni {2 4} || ![string is double -strict $temp]
            || ([llength $arguments] == 4 && !([string is double -strict $vmin] && [string is double -strict $vmax]))} {
        puts stderr $usage
        exit 2
    }
    if {[llength $arguments] == 2} {
        set vmin 0.05
        set vmax 0.20
    }

    if {[catch {fit::diode $path $vmin $vmax $temp} result]} {
        puts stderr [string map {\n " "} $result]
        exit 1
    }
    puts [format "isat_pa = %.4g\nn_ideal = %.4f\nfit_points = %d\nfit_rms = %.4g" \
        [expr {[dict get $result isat] * 1e12}] [dict get $result n] \
        [dict get $result points] [dict get $result rms]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    fit::main $::argv
}
