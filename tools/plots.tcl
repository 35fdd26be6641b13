set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set corners {tt slow_cold fast_hot}
set deckPath build/plots/plots.sp

# With the argument "pg" only the power-good thresholds are drawn, from
# record/pg_thresholds.csv alone (make plot-pg).
set only [lindex $argv 0]
if {$only ni {{} pg}} {
    puts stderr "usage: tclsh tools/plots.tcl ?pg?"
    exit 2
}

source [file join $root tools records.tcl]

# A curve of several runs needs every point. A failed run stays in the
# record, so its curve is refused here rather than drawn with a gap.
proc column {rows name} {
    lmap row $rows {
        set value [dict get $row $name]
        if {$value eq ""} {
            error "a [dict get $row corner] run ([dict get $row status]) has no $name, so its curve can't be drawn"
        }
        set value
    }
}

proc compose {name values} {
    return "compose $name values [join $values]"
}

# CURVES OF SEVERAL RUNS
# One ngspice plot per figure, with a vector named after each corner, so that
# the legend reads as the corners.
proc corner_plot {png rows xName xColumn yColumn options} {
    global corners
    set lines [list "setplot new" [compose $xName [column [select $rows corner tt] $xColumn]]]
    foreach corner $corners {
        lappend lines [compose $corner [column [select $rows corner $corner] $yColumn]]
    }
    lappend lines "gnuplot $png $corners vs $xName $options"
}

set pg [read_record record/pg_thresholds.csv]
set deck [list "* copstart datasheet plots" .control "set gnuplot_terminal=png/quit"]

if {$only eq ""} {
    set vin [read_record record/vout_vs_vin.csv]
    set load [read_record record/vout_vs_load.csv]

    # START-UP AT 200 MV
    # The tt run is loaded last, so that the other corners are interpolated onto
    # its time scale from the plots ngspice names tran1 and tran2.
    set order {slow_cold fast_hot tt}
    foreach corner $order {
        set row [lindex [select $vin corner $corner vdd_v 0.200] 0]
        if {[dict get $row status] ne "ok"} {
            error "the start-up run at $corner and 200 mV failed, so it can't be drawn"
        }
        lappend deck "load [dict get $row run]/startup.raw"
    }
    lappend deck \
        "let slow_cold = interpolate(tran1.v(vout))" \
        "let fast_hot = interpolate(tran2.v(vout))" \
        "let tt = v(vout)" \
        "let time_us = time * 1e6" \
        "gnuplot doc/plot_startup tt slow_cold fast_hot vs time_us\
            ylimit 0 2 title 'vout, startup bench at 200 mV and 1 uA, extracted core (make record-vin)'\
            xlabel 'time (us)' ylabel 'vout (V)'"

    lappend deck {*}[corner_plot doc/plot_vout_vin $vin vdd vdd_v vout_v \
        "ylimit 0 2 title 'vout at 1 uA, startup bench, extracted core (make record-vin)'\
            xlabel 'generator voltage (V)' ylabel 'vout (V)'"]
    lappend deck {*}[corner_plot doc/plot_pin_vin $vin vdd vdd_v pin_uw \
        "ylimit 0 160 title 'input power at 1 uA, startup bench, extracted core (make record-vin)'\
            xlabel 'generator voltage (V)' ylabel 'input power (uW)'"]
    lappend deck {*}[corner_plot doc/plot_pce_vin $vin vdd vdd_v pce_pct \
        "ylimit 0 4 title 'efficiency at 1 uA, startup bench, extracted core (make record-vin)'\
            xlabel 'generator voltage (V)' ylabel 'load power over input power (%)'"]
    lappend deck {*}[corner_plot doc/plot_vout_load $load iload iload_ua vout_v \
        "ylimit 0 2 title 'vout at 200 mV, startup bench, extracted core (make record-load)'\
            xlabel 'load (uA)' ylabel 'vout (V)'"]

    # MODEL AGAINST TRANSISTORS
    set model [read_record record/model_vs_load.csv]
    lappend deck "setplot new" [compose iload [column [select $load corner tt] iload_ua]]
    foreach corner $corners {
        lappend deck \
            [compose $corner [column [select $load corner $corner] vout_v]] \
            [compose model_$corner [column [select $model corner $corner] vout_model_v]]
    }
    lappend deck "gnuplot doc/plot_model tt slow_cold fast_hot model_tt model_slow_cold model_fast_hot vs iload\
        ylimit 0 2 title 'vout at 200 mV, extracted core (make record-load) and model (make record-model)'\
        xlabel 'load (uA)' ylabel 'vout (V)'"
}

# POWER-GOOD THRESHOLDS
lappend deck "setplot new"
set pg [select $pg rate_v_per_us 0.00050]
set pg [lmap row $pg {if {[dict get $row sample] eq "nominal"} continue; set row}]
lappend deck [compose sample [column [select $pg corner tt] sample]]
foreach corner $corners {
    set rows [select $pg corner $corner]
    lappend deck \
        [compose rise_$corner [column $rows rise_v]] \
        [compose fall_$corner [column $rows fall_v]]
}
lappend deck \
    "set plotstyle=pointplot" \
    "gnuplot doc/plot_pg rise_tt rise_slow_cold rise_fast_hot fall_tt fall_slow_cold fall_fast_hot vs sample\
        xlimit 0 48 ylimit 0.55 1.0\
        title 'pg thresholds per mismatch sample, 0.0005 V/us (make record-pg)'\
        xlabel 'sample' ylabel 'vout (V)'" \
    quit .endc .end

file mkdir [file dirname $deckPath]
set stream [open $deckPath w]
puts $stream [join $deck \n]
close $stream

set names [expr {$only eq "pg" ? {pg} : {startup vout_vin pin_vin pce_vin vout_load model pg}}]
foreach name $names {
    file delete doc/plot_$name.png
}
# In batch mode ngspice fails a deck that has no circuit, so the control
# section runs interactively and ends in quit. Its errors leave the exit
# status at 0, so the log is read too.
set log [file rootname $deckPath].log
if {[catch {exec ngspice -n $deckPath < /dev/null > $log 2>@1}]
        || [regexp -line {^Error} [read_file $log]]} {
    puts stderr "ngspice failed, see $log"
    exit 1
}
foreach name $names {
    set png doc/plot_$name.png
    if {![file exists $png]} {
        puts stderr "$png was not written, see $log"
        exit 1
    }
}
