# Figures of the start-up transient from startup.raw.
source [file join [file dirname [info script]] measure.tcl]

set stepTime 0.0
set window 1e-6

set wave [report::load [report::raw_path startup.raw]]
lassign [report::signals $wave {time v(vout) v(vin) i(vsense) i(vload) v(pg) v(vref) v(pgb) v(g1) v(g2)}] \
    time vout vin iin iload pg vref pgb g1 g2

set stop [lindex $time end]
set start [expr {$stop - $window}]
set pg [wave::logic $pg $vout]
set pgMargin [wave::difference $pg [wave::half_supply $vout]]

# The pad's first rise through half the output.
proc pad_rise {} {
    global time pgMargin
    wave::first_crossing $time $pgMargin 0 rise
}

# OUTPUT AND POWER
report::figure t09_us %.4f {
    expr {([wave::first_crossing $time $vout 0.9 rise] - $stepTime) * 1e6}
}
report::figure vout_v %.4f {
    wave::mean $time $vout $start $stop
}
set inputPower [wave::product $vin $iin]
report::figure pin_uw %.3f {
    expr {[wave::mean $time $inputPower $start $stop] * 1e6}
}
report::figure pce_pct %.3f {
    set output [wave::mean $time [wave::product $vout $iload] $start $stop]
    set input [wave::mean $time $inputPower $start $stop]
    if {$input <= 0} {
        error "input power $input is not positive"
    }
    expr {100.0 * $output / $input}
}

# POWER-GOOD AND REFERENCE
report::figure pg_v %.4f {
    wave::mean $time $pg $start $stop
}
report::figure pg_rise_v %.4f {
    wave::at $time $vout [pad_rise]
}
report::figure pg_edges %d {
    wave::edges $time $pg $vout
}
report::figure pg_under_080_us %.4f {
    expr {[wave::time_high $time $pg $vout 0.80] * 1e6}
}
report::figure vout_after_pg_v %.4f {
    wave::extreme $time $vout [pad_rise] $stop min
}

report::figure vref_err_pct %.3f {
    set final [wave::mean $time $vref $start $stop]
    set decided [wave::decision $time $pgb $vout [pad_rise]]
    if {$final <= 0} {
        error "settled reference $final is not positive"
    }
    expr {100.0 * abs([wave::at $time $vref $decided] - $final) / $final}
}

# OSCILLATOR
report::oscillation $time $g1 $g2 $start $stop \
    {phase_deg phase 1 amplitude_v amplitude 1 frequency_mhz frequency 1e-6}

report::finish
