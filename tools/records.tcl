# Reading the record CSVs that tools/record.tcl writes (record/*.csv), for
# tools/plots.tcl and tools/doc_tables.tcl.

proc read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Returns the rows of a record as dicts keyed by the header.
proc read_record {path} {
    set lines [split [string trim [read_file $path]] \n]
    set lines [lsearch -all -inline -not -glob $lines #*]
    set header [split [lindex $lines 0] ,]
    lmap line [lrange $lines 1 end] {
        set row [dict create]
        foreach name $header value [split $line ,] {
            dict set row $name $value
        }
        set row
    }
}

# The rows whose named columns hold the given values.
proc select {rows args} {
    lmap row $rows {
        set keep 1
        foreach {name value} $args {
            if {[dict get $row $name] ne $value} {
                set keep 0
            }
        }
        if {!$keep} continue
        set row
    }
}

# Writes a record: its comment lines (each given without the "# "), the
# header and one line a row, all already joined with commas.
proc write_record {path comments header rows} {
    set stream [open $path w]
    foreach comment $comments {
        puts $stream "# $comment"
    }
    puts $stream $header
    puts $stream [join $rows \n]
    close $stream
}
