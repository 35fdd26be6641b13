# Figures printed as "name = value" for the sign-off tool. A figure whose
# event never happened (say the output never reached 0.9 V) is left out, so
# the rows that need it fail as unmeasured. Any other failed measurement
# also leaves its figure out and makes the script exit non-zero.
namespace eval report {
    variable failed 0
}

proc report::raw_path {default} {
    global argv env
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "no raw file named and SIGNOFF_DIR is not set"
        exit 1
    }
    file join $env(SIGNOFF_DIR) $default
}

proc report::load {path} {
    if {[catch {raw::read $path} wave]} {
        puts stderr $wave
        exit 1
    }
    return $wave
}

proc report::signals {wave names} {
    foreach name $names {
        if {[catch {raw::signal $wave $name} values]} {
            puts stderr $values
            exit 1
        }
        lappend result $values
    }
    return $result
}

proc report::figure {name format body} {
    variable failed
    if {[catch {uplevel 1 $body} value options]} {
        puts stderr "$name not measured: $value"
        if {[dict get $options -errorcode] ne {WAVE ABSENT}} {
            set failed 1
        }
        return
    }
    puts [format "%s = $format" $name $value]
}

# Frequency, amplitude and phase of a against b, measured once and printed
# as the figures named in spec (name key scale ...).
proc report::oscillation {time a b start stop spec} {
    set broken [catch {wave::oscillation $time $a $b $start $stop} result options]
    foreach {name key scale} $spec {
        report::figure $name %.3f {
            if {$broken} {
                throw [dict get $options -errorcode] $result
            }
            expr {[dict get $result $key] * $scale}
        }
    }
}

proc report::finish {} {
    variable failed
    exit $failed
}
