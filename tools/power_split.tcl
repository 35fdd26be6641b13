source [file join [file dirname [file dirname [file normalize [info script]]]] model run.tcl]
source [file join [file dirname [file normalize [info script]]] records.tcl]

# Usage: tclsh tools/power_split.tcl OUTPUT RUNFOLDER
# Collects the power bench's split (bench/power.sp) from each run folder of
# a signoff sim run into one CSV, a line per corner and input. A run that
# printed no split fails the record.
lassign $argv output runFolder
if {$argc != 2} {
    puts stderr "usage: tclsh tools/power_split.tcl OUTPUT RUNFOLDER"
    exit 2
}
set names {vout_v gate_amplitude_v pin_uw tank_uw ring_uw pump_loss_uw clamp_uw supervisor_uw load_uw pce_pct}
set rows {}
set folders [lsort [glob -nocomplain -type d [file join $runFolder spec power *]]]
if {$folders eq ""} {
    puts stderr "no power runs in $runFolder"
    exit 1
}
foreach folder $folders {
    if {![regexp {^(.*)_vdd_([0-9.]+)$} [file tail $folder] -> corner vdd]} {
        puts stderr "$folder: no corner and input in its name"
        exit 1
    }
    if {[catch {read_file [file join $folder run.log]} text]} {
        puts stderr "$folder: no run.log"
        exit 1
    }
    set figures [model::figures $text]
    set row [list $corner [format %.3f $vdd]]
    foreach name $names {
        if {![dict exists $figures $name]} {
            puts stderr "$folder: $name not printed"
            exit 1
        }
        lappend row [format %.4g [dict get $figures $name]]
    }
    lappend rows [join $row ,]
}
write_record $output [list \
    "written by make record-power (tools/power_split.tcl) from the signoff sim runs of\
    [clock format [clock seconds] -format %Y-%m-%d -gmt 1] in $runFolder" \
    "means over 16 to 20 us of the start-up at 1 uA; tank = input less ring and pump inputs"] \
    "corner,vdd_v,[join $names ,]" $rows
