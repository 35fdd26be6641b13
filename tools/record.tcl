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
set noloadFigures {vmax_v vend_v}
set pgFigures {rise_v fall_v hyst_v pg_edges ready_err_pct}

# Each limit: name, figure, least, greatest, and the condition on a run
# under which its row applies.
set startupLimits {
    {start_150mv vout_v 0.45 {} {[format %.3f $vdd] eq "0.150"}}
    {rise_4us t09_us {} 4 {[format %.3f $vdd] eq "0.200" && [format %.2f $iload] eq "1.00"}}
    {vout_1ua vout_v 1.0 {} {[format %.3f $vdd] eq "0.200" && [format %.2f $iload] eq "1.00"}}
    {pin_60uw pin_uw {} 60 {$corner eq "tt" && [format %.3f $vdd] eq "0.200" && [format %.2f $iload] eq "1.00"}}
}
set cselfLimits {
    {start_150mv vout_v 0.45 {} {$bench eq "startup" && $vdd eq "0.150"}}
    {rise_4us t09_us {} 4 {$bench eq "startup" && $vdd eq "0.200"}}
    {vout_1ua vout_v 1.0 {} {$bench eq "startup" && $vdd eq "0.200"}}
    {pin_60uw pin_uw {} 60 {$bench eq "startup" && $corner eq "tt" && $vdd eq "0.200"}}
    {main_pg pg_v 0.9 {} {$bench eq "startup" && $vdd eq "0.200"}}
    {pg_one_edge pg_edges 1 1 {$bench eq "startup" && $vdd eq "0.200"}}
    {pg_start pg_rise_v 0.80 {} {$bench eq "startup" && $vdd eq "0.200"}}
    {ref_start vref_err_pct {} 2.0 {$bench eq "startup" && $vdd eq "0.200"}}
    {vmax_1v8 vmax_v {} 1.8 {$bench eq "noload"}}
}
set pgLimits {
    {pg_rise rise_v 0.80 0.95 1}
    {pg_hyst hyst_v 0.050 {} 1}
}

# Every sweep but pg and srf runs the startup bench from one log, whose
# runs signoff sim leaves in the folder of the log's name.
set target record-$kind
set sources [list [list startup $simLog]]
set figures $startupFigures
set limits $startupLimits
set keys {corner vdd_v iload_ua}
set runCorners [dict get $sweep corners]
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
        # One signoff sim per bench and capacitance (given in pF), each with
        # its log in the folder of simLog's name: startup_C, noload_C, and
        # noload_skew_C for the crossing corners.
        set figures [list {*}$startupFigures {*}$noloadFigures]
        set limits $cselfLimits
        set keys {bench corner vdd_v iload_ua cself_pf}
        set runCorners [list {*}[dict get $sweep corners] {*}[dict get $sweep skew]]
        set sources {}
        foreach cself [dict get $sweep cself] {
            set cself [format %g $cself]
            foreach {bench name} {startup startup noload noload noload noload_skew} {
                lappend sources [list $bench [file join $simFolder ${name}_$cself.log]]
            }
        }
        foreach corner [dict get $sweep corners] {
            foreach vdd [dict get $sweep vdd] {
                foreach cself [dict get $sweep cself] {
                    lappend expected [list startup $corner [format %.3f $vdd] 1.00 [format %g $cself]]
                }
            }
            foreach cself [dict get $sweep cself] {
                lappend expected [list noload $corner [format %.3f [dict get $sweep noload_vdd]] {} [format %g $cself]]
            }
        }
        foreach corner [dict get $sweep skew] {
            foreach cself [dict get $sweep cself] {
                lappend expected [list noload $corner [format %.3f [dict get $sweep noload_vdd]] {} [format %g $cself]]
            }
        }
    }
    pg {
        set sources [list [list pg $simLog]]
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

# Self-resonance in MHz of each part from its inductance and the
# self-capacitance in pF, empty without one.
proc resonance_mhz {inductance cself} {
    if {$cself == 0} {
        return ""
    }
    format %.1f [expr {1e-6 / (2 * acos(-1) * sqrt($inductance * $cself * 1e-12))}]
}
set inductances {9e-6 18e-6}

# The pg edge is measured here from the raw file, because the bench prints
# no figure for it: 10 to 90 % of the output on pg's first rise, with the
# output floored as the bench's own pg figures take it.
source [file join $root tools records.tcl]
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
# The corner begins the folder's name, and the conditions come from the
# .param lines that signoff appends after the deck (the last one wins).
proc run_key {folder kind bench corners} {
    set name [file tail $folder]
    set corner ""
    foreach candidate $corners {
        if {$name eq $candidate || [string match ${candidate}_* $name]} {
            set corner $candidate
        }
    }
    set deck [read_file [file join $folder run.sp]]
    set params [dict create vdd 0 iload 1e-6 tank_cs1 0 tank_cs2 0 rate 0.0005]
    foreach {-> name value} [regexp -all -inline -line {^\.param (\w+)=(\S+)$} $deck] {
        dict set params $name $value
    }
    if {$kind eq "pg"} {
        if {![regexp {_sample_(\d+)$} $folder -> sample]} {
            set sample nominal
        }
        return [list $corner [format %.5f [dict get $params rate]] $sample]
    }
    set vdd [format %.3f [dict get $params vdd]]
    set iload [format %.2f [expr {[dict get $params iload] * 1e6}]]
    if {$kind ne "srf"} {
        return [list $corner $vdd $iload]
    }
    set cself [format %g [expr {[dict get $params tank_cs1] * 1e12}]]
    if {$cself ne [format %g [expr {[dict get $params tank_cs2] * 1e12}]]} {
        puts stderr "$folder gives the two parts different self-capacitances"
        exit 2
    }
    if {$bench eq "noload"} {
        set iload ""
    }
    return [list $bench $corner $vdd $iload $cself]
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
foreach source $sources {
    lassign $source bench log
    foreach folder [lsort [glob -nocomplain -type d [file join [file rootname $log] spec $bench *]]] {
        set key [run_key $folder $kind $bench $runCorners]
        if {[dict exists $runs $key]} {
            puts stderr "[dict get $runs $key] and $folder are both runs at $key"
            exit 2
        }
        dict set runs $key $folder
    }
}

# FAULTS
# signoff prints one line for each group of runs (a point, or the samples of
# a corner) with its figures or with why runs failed, and ends with "Not a
# sign-off." Each faulty group is kept as the path of its run folder.
set finished 1
set faultyGroups {}
foreach source $sources {
    lassign $source bench log
    set ended 0
    if {[file exists $log]} {
        foreach line [split [read_file $log] \n] {
            if {[string match "Not a sign-off.*" $line]} {
                set ended 1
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
            lappend faultyGroups [list [file join [file rootname $log] spec $bench $base] \
                [expr {$mismatch ne ""}] $text]
            puts stderr "failed: $bench $label$mismatch: $text"
        }
    }
    if {!$ended} {
        puts stderr "$log does not end in signoff's summary, so the sweep did not finish"
        set finished 0
    }
}

# A run of a faulty group failed if it is the group's only run, or if its
# measurement left a complaint in post.log.
proc failed_in_group {folder} {
    global faultyGroups
    foreach group $faultyGroups {
        lassign $group base mismatch
        if {!$mismatch && $folder eq $base} {
            return 1
        }
        if {$mismatch && [string match "${base}_sample_*" $folder]} {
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
set derived [expr {[lsearch -index 0 $sources startup] >= 0 ? {pg_edge_us} : {}}]
set resonances [expr {$kind eq "srf" ? {srf_l1_mhz srf_l2_mhz} : {}}]
set header [list {*}$keys {*}$resonances netlist status {*}$figures {*}$derived {*}$limitNames run]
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
    }

    set bench startup
    set corner [lindex $point 0]
    if {$kind eq "srf"} {
        lassign $point bench corner vdd iload cself
    } elseif {$kind ne "pg"} {
        lassign $point corner vdd iload
    }
    if {$status eq "ok" && $bench eq "startup" && $derived ne ""} {
        dict set values pg_edge_us [pg_edge_us $folder]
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
    if {$kind eq "srf"} {
        foreach inductance $inductances {
            lappend row [resonance_mhz $inductance $cself]
        }
    }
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
