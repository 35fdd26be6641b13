source [file join [file dirname [file dirname [file normalize [info script]]]] model run.tcl]
source [file join [file dirname [file normalize [info script]]] records.tcl]

# Usage: tclsh tools/model_sweep.tcl OUTPUT BENCHFOLDER
# BENCHFOLDER holds the model bench's runs, one folder a corner, each with
# the parameters.txt and model log that the bench wrote.
lassign $argv output benchFolder
if {$argc != 2} {
    puts stderr "usage: tclsh tools/model_sweep.tcl OUTPUT BENCHFOLDER"
    exit 2
}
set corners {tt slow_cold fast_hot}
set loads {0 1e-6 2e-6 4e-6 6e-6 10e-6}
set scratch [file join [file dirname $benchFolder] model_sweep]
file mkdir $scratch

set rows {}
foreach corner $corners {
    set run [file join $benchFolder ${corner}_vdd_0.2]
    if {[catch {model::read_parameters [file join $run parameters.txt]} parameters]} {
        puts stderr "$corner: the model bench left no parameters ($parameters)"
        exit 1
    }
    # The bench's own comparison at 1 uA
    set bench [dict create]
    if {![catch {open [file join $run command.log]} handle]} {
        set bench [model::figures [read $handle]]
        close $handle
    }
    foreach name {vout_transistor_v vout_err_pct} {
        if {![dict exists $bench $name]} {
            dict set bench $name ""
        }
    }
    set status [expr {[dict get $bench vout_err_pct] eq "" ? "no bench figure"
        : [dict get $bench vout_err_pct] <= 8.0 ? "met" : "miss"}]

    foreach load $loads {
        dict set parameters I_LOAD $load
        if {[catch {model::run $parameters $scratch} figures]} {
            puts stderr "$corner, load $load A: $figures"
            exit 1
        }
        lappend rows [format "%s,%.1f,%.4f,%.4f,%.4f,%d,%s,%s,%s,%s" $corner [expr {$load * 1e6}] \
            [dict get $figures vout_model_v] [dict get $figures i_clamp_ua] \
            [dict get $figures i_loads_ua] [dict get $figures oscillating] \
            [dict get $bench vout_transistor_v] [dict get $bench vout_err_pct] $status $run]
    }
}
file delete -force $scratch

write_record $output [list \
    "written by make record-model (tools/model_sweep.tcl) from the model bench runs of\
    [clock format [clock seconds] -format %Y-%m-%d -gmt 1] in $benchFolder" \
    "bench_vout_transistor_v, bench_vout_err_pct and model_8pct are the model bench's own figures at 1 uA"] \
    "corner,iload_ua,vout_model_v,i_clamp_ua,i_loads_ua,oscillating,bench_vout_transistor_v,bench_vout_err_pct,model_8pct,run" \
    $rows
