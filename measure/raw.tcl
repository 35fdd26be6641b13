# Reader for ngspice raw files (first plot, real data, binary or ASCII).
namespace eval raw {}

proc raw::fail {path message} {
    return -code error -errorcode {RAW GARBLED} "$path: $message"
}

# Returns a dict: names (in file order) and columns (name -> list of values).
proc raw::read {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {RAW MISSING} "$path: no raw file"
    }
    set handle [open $path rb]
    set data [::read $handle]
    close $handle

    # HEADER
    set names {}
    set count -1
    set points -1
    set flags ""
    set position 0
    set format ""
    while {$position < [string length $data]} {
        set end [string first "\n" $data $position]
        if {$end < 0} {
            raw::fail $path "header ends before the data"
        }
        set line [string trimright [string range $data $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]

        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            continue
        }
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            if {$count < 1} {
                raw::fail $path "variable list before its count"
            }
            for {set index 0} {$index < $count} {incr index} {
                set end [string first "\n" $data $position]
                if {$end < 0} {
                    raw::fail $path "variable list cut short"
                }
                set entry [string range $data $position [expr {$end - 1}]]
                set position [expr {$end + 1}]
                if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $entry -> number name] || $number != $index} {
                    raw::fail $path "bad variable line '[string trim $entry]'"
                }
                lappend names [string tolower $name]
            }
            continue
        }
        if {$line eq "Binary:" || $line eq "Values:"} {
            set format $line
            break
        }
    }
    if {$format eq ""} {
        raw::fail $path "no Binary: or Values: section"
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} {
        raw::fail $path "header lacks its variables or points"
    }
    if {![string match *real* $flags] || [string match *complex* $flags]} {
        raw::fail $path "only real data is read (flags '$flags')"
    }

    # DATA
    if {$format eq "Binary:"} {
        set needed [expr {8 * $count * $points}]
        if {[string length $data] - $position < $needed} {
            raw::fail $path "binary data cut short ($points points expected)"
        }
        binary scan $data "@${position}q[expr {$count * $points}]" values
    } else {
        set values {}
        set fields [regexp -all -inline {\S+} [string range $data $position end]]
        set expected [expr {($count + 1) * $points}]
        if {[llength $fields] < $expected} {
            raw::fail $path "ASCII data cut short ($points points expected)"
        }
        set index 0
        foreach field [lrange $fields 0 [expr {$expected - 1}]] {
            if {$index % ($count + 1) != 0} {
                if {![string is double -strict $field]} {
                    raw::fail $path "bad number '$field'"
                }
                lappend values $field
            }
            incr index
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set index 0
    foreach value $values {
        if {[catch {expr {$value == $value}} same] || !$same} {
            raw::fail $path "value is not a number"
        }
        dict lappend columns [lindex $names [expr {$index % $count}]] $value
        incr index
    }
    return [dict create names $names columns $columns]
}

# A named signal; v(x), i(x) and x match one another, and i(x) matches x#branch.
proc raw::signal {wave name} {
    set columns [dict get $wave columns]
    set name [string tolower $name]
    set candidates [list $name]
    if {[regexp {^v\((.*)\)$} $name -> bare]} {
        lappend candidates $bare
    } else {
        lappend candidates "v($name)" "i($name)"
    }
    if {[regexp {^i\((.*)\)$} $name -> bare]} {
        lappend candidates "$bare#branch"
    }
    foreach candidate $candidates {
        if {[dict exists $columns $candidate]} {
            return [dict get $columns $candidate]
        }
    }
    return -code error -errorcode {RAW SIGNAL} "no signal $name in the raw file"
}
