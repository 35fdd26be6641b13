set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

lassign $argv kind simLog csvPath
set sweep [dict create]
foreach word [lrange $argv 3 end] {
    lassign [split $word =] name values
    dict set sweep $name [split $values ,]
}
set simFolder [file rootname $simLog]

# SWEEPS
set startupFigures {t09_us vout_v pin_uw pce_pct pg_v pg_rise_v pg_edges pg_under_080_us
    vref_err_pct phase_deg amplitude_v frequency_mhz}
set pgFigures {rise_v fall_v hyst_v pg_edges ready_err_pct}

# Each limit: name, figure, least, greatest, and the condition on a run
# under which its row applies.
set startupLimits {
    {start_150mv vout_v 0.45 {} {[format %.3f $vdd] eq "0.150"}}
    {rise_4us t09_us {} 4 {[format %.3f $vdd] eq "0.200" && [format %.2f $iload] eq "1.00"}}
    {vout_1ua vout_v 1.0 {} {[format %.3f $vdd] eq "0.200" && [format %.2f $iload] eq "1.00"}}
    {pin_60uw pin_uw {} 60 {$corner eq "tt" && [format %.3f $vdd] eq "0.200" && [format %.2f $iload] eq "1.00"}}
}
set pgLimits {
    {pg_rise rise_v 0.80 0.95 1}
    {pg_hyst hyst_v 0.050 {} 1}
}

# Every sweep but pg runs the startup bench.
set target record-$kind
set bench startup
set figures $startupFigures
set limits $startupLimits
set keys {corner vdd_v iload_ua}
switch -- $kind {
    vin {
        foreach corner [dict get $sweep corners] {
            foreach vdd [dict get $sweep vdd] {
                lappend expected [list $corner [format %.3f $vdd] 1.00]
            }
        }
    }
    load {
        foreach corner [dict get $sweep corners] {
            foreach iload [dict get $sweep iload] {
                lappend expected [list $corner 0.200 [format %.2f [expr {$iload * 1e6}]]]
            }
        }
    }
    srf {
        lappend keys srf_mhz
        foreach corner [dict get $sweep corners] {
            foreach vdd [dict get $sweep vdd] {
                foreach srf [dict get $sweep srf] {
                    lappend expected [list $corner [format %.3f $vdd] 1.00 [format %.0f [expr {$srf * 1e-6}]]]
                }
            }
        }
    }
    pg {
        set bench pg
        set figures $pgFigures
        set limits $pgLimits
        set keys {corner rate_v_per_us sample}
        foreach corner [dict get $sweep corners] {
            foreach rate [dict get $sweep rate] {
                set rate [format %.5f $rate]
                lappend expected [list $corner $rate nominal]
                for {set sample 1} {$sample <= [dict get $sweep samples]} {incr sample} {
                    lappend expected [list $corner $rate $sample]
                }
            }
        }
    }
    default {
        puts stderr "unknown sweep $kind: vin, load, srf or pg"
        exit 2
    }
}

# The pg edge is measured here from the raw file, because the bench prints
# no figure for it: 10 to 90 % of the output on pg's first rise, with the
# output floored as the bench's own pg figures take it.
source [file join $root measure raw.tcl]
source [file join $root measure wave.tcl]

proc pg_edge_us {folder} {
    set wave [raw::read [file join $folder startup.raw]]
    set time [raw::signal $wave time]
    set vout [raw::signal $wave v(vout)]
    set pg [wave::logic [raw::signal $wave v(pg)] $vout]
    if {[catch {
        set half [wave::half_supply $vout]
        set start [wave::first_crossing $time [wave::difference $pg [wave::scaled $half 0.2]] 0 rise]
        set end [wave::first_crossing $time [wave::difference $pg [wave::scaled $half 1.8]] 0 rise $start]
    } message options]} {
        if {[dict get $options -errorcode] eq {WAVE ABSENT}} {
            return ""
        }
        return -options $options $message
    }
    format %.3f [expr {($end - $start) * 1e6}]
}

# RUN FOLDERS
proc read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# The corner begins the folder's name, and the conditions come from the
# .param lines that signoff appends after the deck (the last one wins).
proc run_key {folder kind corners} {
    set name [file tail $folder]
    set corner ""
    foreach candidate $corners {
        if {$name eq $candidate || [string match ${candidate}_* $name]} {
            set corner $candidate
        }
    }
    set deck [read_file [file join $folder run.sp]]
    set params [dict create vdd 0 iload 1e-6 tank_srf 0 rate 0.0005]
    foreach {-> name value} [regexp -all -inline -line {^\.param (\w+)=(\S+)$} $deck] {
        dict set params $name $value
    }
    if {$kind eq "pg"} {
        if {![regexp {_sample_(\d+)$} $folder -> sample]} {
            set sample nominal
        }
        return [list $corner [format %.5f [dict get $params rate]] $sample]
    }
    set key [list $corner [format %.3f [dict get $params vdd]] \
        [format %.2f [expr {[dict get $params iload] * 1e6}]]]
    if {$kind eq "srf"} {
        lappend key [format %.0f [expr {[dict get $params tank_srf] * 1e-6}]]
    }
    return $key
}

proc netlist_of {folder} {
    set path [file join $folder cells.spice]
    if {![file exists $path]} {
        return ""
    }
    if {[regexp -line {^\* \w+, extracted by Magic$} [read_file $path]]} {
        return "extracted core"
    }
    return schematic
}

# post.log holds every figure that the bench printed, while spec/values.csv
# keeps only those that rows judge.
proc figures_of {folder} {
    set path [file join $folder post.log]
    set values [dict create]
    if {![file exists $path]} {
        return $values
    }
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [read_file $path]] {
        dict set values $name $value
    }
    return $values
}

set runs [dict create]
foreach folder [lsort [glob -nocomplain -type d [file join $simFolder spec $bench *]]] {
    set key [run_key $folder $kind [dict get $sweep corners]]
    if {[dict exists $runs $key]} {
        puts stderr "[dict get $runs $key] and $folder are both runs at $key"
        exit 2
    }
    dict set runs $key $folder
}

# FAULTS
# signoff prints one line for each group of runs (a point, or the samples of
# a corner) with its figures or with why runs failed, and ends with "Not a
# sign-off."
set finished 0
set faultyGroups {}
if {[file exists $simLog]} {
    foreach line [split [read_file $simLog] \n] {
        if {[string match "Not a sign-off.*" $line]} {
            set finished 1
        }
        if {![regexp "^$bench (\\S.*?)( mismatch)?: (.*)\$" $line -> label mismatch text]} {
            continue
        }
        set figureList {^\w+=[^,]*(, \w+=[^,]*)*$}
        if {![string match "*runs failed:*" $text]
                && ([regexp $figureList $text] || [string match "no line*" $text])} {
            continue
        }
        set base [regsub -all {[^\w.+-]} $label _]
        lappend faultyGroups [list $base [expr {$mismatch ne ""}] $text]
        puts stderr "failed: $bench $label$mismatch: $text"
    }
}
if {!$finished} {
    puts stderr "$simLog does not end in signoff's summary, so the sweep did not finish"
}

# A run of a faulty group failed if it is the group's only run, or if its
# measurement left a complaint in post.log.
proc failed_in_group {folder} {
    global faultyGroups
    set name [file tail $folder]
    foreach group $faultyGroups {
        lassign $group base mismatch
        if {!$mismatch && $name eq $base} {
            return 1
        }
        if {$mismatch && [string match "${base}_sample_*" $name]} {
            set log [file join $folder post.log]
            if {![file exists $log] || [string match "*not measured*" [read_file $log]]} {
                return 1
            }
        }
    }
    return 0
}

# ROWS
set limitNames [lmap limit $limits {lindex $limit 0}]
set derived [expr {$bench eq "startup" ? {pg_edge_us} : {}}]
set header [list {*}$keys netlist status {*}$figures {*}$derived {*}$limitNames run]
set rows [list [join $header ,]]
set failures 0
set misses 0
foreach point $expected {
    set folder ""
    if {[dict exists $runs $point]} {
        set folder [dict get $runs $point]
    }
    set values [expr {$folder eq "" ? {} : [figures_of $folder]}]
    set status ok
    if {$folder eq "" || ![file exists [file join $folder post.log]] || [failed_in_group $folder]} {
        set status failed
        set values [dict create]
        incr failures
    } elseif {$derived ne ""} {
        dict set values pg_edge_us [pg_edge_us $folder]
    }

    set corner [lindex $point 0]
    if {$kind ne "pg"} {
        lassign $point corner vdd iload
    }
    set checks {}
    foreach limit $limits {
        lassign $limit name figure least greatest condition
        if {![expr $condition]} {
            lappend checks ""
            continue
        }
        set verdict pass
        if {![dict exists $values $figure]} {
            set verdict miss
        } else {
            set value [dict get $values $figure]
            if {($least ne "" && $value < $least) || ($greatest ne "" && $value > $greatest)} {
                set verdict miss
            }
        }
        if {$verdict eq "miss"} {
            incr misses
        }
        lappend checks $verdict
    }

    set row $point
    lappend row [expr {$folder eq "" ? "" : [netlist_of $folder]}] $status
    foreach figure [list {*}$figures {*}$derived] {
        lappend row [expr {[dict exists $values $figure] ? [dict get $values $figure] : ""}]
    }
    lappend row {*}$checks $folder
    lappend rows [join $row ,]
}

# OUTPUT
# The date is the sweep's own, taken from its log, so that rerunning the
# generator alone leaves the CSV unchanged.
set date [expr {[file exists $simLog] ? [clock format [file mtime $simLog] -format %Y-%m-%d] : "none"}]
file mkdir [file dirname $csvPath]
set stream [open $csvPath w]
puts $stream "# written by make $target (tools/record.tcl) from the signoff sim runs of $date in $simFolder"
puts $stream [join $rows \n]
close $stream

puts "$csvPath: [llength $expected] runs, $failures failed, $misses limit checks missed"
exit [expr {$failures > 0 || !$finished}]
