package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Runs a measurement script; returns exit status and its figures as a dict.
proc measure {script raw} {
    global root cases
    set status [catch {exec tclsh [file join $root measure $script.tcl] [file join $cases $raw] 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $code $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# START-UP
test startup-1 {known answers of the start-up case} -body {
    lassign [measure startup startup_antiphase.raw] code figures
    list $code \
        [near [dict get $figures t09_us] 1.3863 0.0002] \
        [near [dict get $figures vout_v] 1.2 0.001] \
        [near [dict get $figures pin_uw] 39.0 0.05] \
        [near [dict get $figures pce_pct] 3.077 0.005] \
        [near [dict get $figures pg_v] 1.2 0.001] \
        [near [dict get $figures pg_rise_v] 1.1919 0.001] \
        [dict get $figures pg_edges] \
        [near [dict get $figures pg_under_080_us] 0.0 1e-9] \
        [near [dict get $figures vout_after_pg_v] 1.1919 0.001] \
        [near [dict get $figures vref_err_pct] 13.532 0.01] \
        [near [dict get $figures phase_deg] 180 0.5] \
        [near [dict get $figures amplitude_v] 0.4 0.002] \
        [near [dict get $figures frequency_mhz] 30 0.05]
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1 1}

test startup-2 {a lagging quarter cycle reads 90 degrees (ASCII raw)} -body {
    lassign [measure startup startup_quadrature.raw] code figures
    list $code [near [dict get $figures phase_deg] 90 0.5]
} -result {0 1}

test startup-3 {a leading quarter cycle reads 270 degrees, not 90} -body {
    lassign [measure startup startup_leading.raw] code figures
    list $code [near [dict get $figures phase_deg] 270 0.5]
} -result {0 1}

test startup-4 {power-good that never rises leaves its figures out} -body {
    lassign [measure startup startup_no_pg.raw] code figures
    list $code [dict exists $figures pg_rise_v] [dict exists $figures vref_err_pct] \
        [dict get $figures pg_edges] [near [dict get $figures vout_v] 1.2 0.001] \
        [near [dict get $figures pg_under_080_us] 0.0 1e-9] [dict exists $figures vout_after_pg_v]
} -result {0 0 0 0 1 1 0}

test startup-6 {pg high from 0.5 us is early until vout reaches 0.80 V at 1.099 us} -body {
    lassign [measure startup startup_early_pg.raw] code figures
    list $code [near [dict get $figures pg_under_080_us] 0.599 0.002] \
        [near [dict get $figures pg_rise_v] 0.472 0.002] \
        [near [dict get $figures vout_after_pg_v] 0.472 0.002]
} -result {0 1 1 1}

test startup-7 {a raw file without the driver input pgb fails} -body {
    lassign [measure startup startup_missing_pgb.raw] code figures
    list [expr {$code != 0}] [dict size $figures]
} -result {1 0}

test startup-8 {an output wandering about zero gives no power-good rise} -body {
    lassign [measure startup startup_dead.raw] code figures
    list $code [dict exists $figures pg_rise_v] [dict exists $figures vref_err_pct] [dict get $figures pg_edges]
} -result {0 0 0 0}

# POWER-GOOD
test pg-1 {rising and falling thresholds are not swapped} -body {
    lassign [measure pg pg_ramp.raw] code figures
    list $code \
        [near [dict get $figures rise_v] 0.86 0.001] \
        [near [dict get $figures fall_v] 0.76 0.001] \
        [near [dict get $figures hyst_v] 0.10 0.001] \
        [dict get $figures pg_edges] \
        [near [dict get $figures ready_err_pct] 4.533 0.01]
} -result {0 1 1 1 1 1}

test pg-5 {ready at 90 us finds vref within 0.65 %, at 60 us within 4.53 %} -body {
    lassign [measure pg pg_late_ready.raw] code figures
    list $code [near [dict get $figures ready_err_pct] 0.647 0.01]
} -result {0 1}

test pg-6 {the decision is the last fall of pgb before the pad rises, not the power-up dip} -body {
    lassign [measure pg pg_ramp.raw] code figures
    list $code [near [dict get $figures decide_v] 0.84 0.001]
} -result {0 1}

test pg-7 {pgb that falls only after the pad rises leaves no decision and fails} -body {
    lassign [measure pg pg_late_decision.raw] code figures
    list [expr {$code != 0}] [dict exists $figures decide_v] [near [dict get $figures rise_v] 0.86 0.001]
} -result {1 0 1}

test pg-9 {a comparator with headroom from the start takes the first sample} -body {
    lassign [measure pg pg_slow_edge.raw] code figures
    list $code [near [dict get $figures headroom_v] 1.2 0.021]
} -result {0 1}

test pg-8 {ready before the headroom gives a negative margin, ready after it a positive one} -body {
    lassign [measure pg pg_ramp.raw] codeEarly early
    lassign [measure pg pg_late_ready.raw] codeLate late
    list $codeEarly [near [dict get $early headroom_v] 0.65 0.001] \
        [near [dict get $early ready_v] 0.60 0.001] [near [dict get $early ready_margin_v] -0.05 0.001] \
        $codeLate [near [dict get $late ready_v] 0.90 0.001] [near [dict get $late ready_margin_v] 0.25 0.001]
} -result {0 1 1 1 0 1 1}

test pg-14 {no headroom at the decision leaves the headroom figures out and keeps the thresholds} -body {
    lassign [measure pg pg_no_room.raw] code figures
    list $code [dict exists $figures headroom_v] [dict exists $figures ready_margin_v] \
        [near [dict get $figures rise_v] 0.86 0.001] [near [dict get $figures ready_v] 0.60 0.001]
} -result {0 0 0 1 1}

test pg-15 {a ready that follows the power-up and drops is released where it rises again} -body {
    lassign [measure pg pg_ready_glitch.raw] code figures
    list $code [near [dict get $figures ready_v] 0.90 0.001] [near [dict get $figures ready_margin_v] 0.25 0.001]
} -result {0 1 1}

test pg-2 {the ASCII raw file gives the same thresholds} -body {
    lassign [measure pg pg_ramp_ascii.raw] code figures
    list $code [near [dict get $figures rise_v] 0.86 0.001] [near [dict get $figures hyst_v] 0.10 0.001]
} -result {0 1 1}

test startup-5 {a raw file without the start-up signals fails} -body {
    lassign [measure startup pg_ramp.raw] code figures
    list [expr {$code != 0}] [dict exists $figures vout_v]
} -result {1 0}

test pg-3 {ripple on a slow pg edge is one edge and no fall} -body {
    lassign [measure pg pg_slow_edge.raw] code figures
    list $code [dict get $figures pg_edges] [expr {[dict get $figures rise_v] > 1.1}] \
        [dict exists $figures fall_v]
} -result {0 1 1 0}

test pg-4 {pg that drops and rises again gives two edges} -body {
    lassign [measure pg pg_chatter.raw] code figures
    dict get $figures pg_edges
} -result 2

test pg-10 {the ramp reads the pin at 0.8 V on its way down as the lowest after the rise} -body {
    lassign [measure pg pg_ramp.raw] code figures
    list $code [near [dict get $figures dip_low_v] 0.80 0.001]
} -result {0 1}

test pg-11 {the static window: a hold at 0.7 V, then thresholds, decision and ready as on the full ramp} -body {
    lassign [measure pg pg_window.raw] code figures
    list $code \
        [near [dict get $figures rise_v] 0.86 0.001] \
        [near [dict get $figures fall_v] 0.74 0.001] \
        [near [dict get $figures hyst_v] 0.12 0.002] \
        [dict get $figures pg_edges] \
        [near [dict get $figures decide_v] 0.85 0.001] \
        [near [dict get $figures ready_v] 0.70 0.001] \
        [near [dict get $figures ready_margin_v] 0.05 0.001]
} -result {0 1 1 1 1 1 1 1}

# DIP
test dip-1 {pg that holds through the dip: one edge, no fall, lowest pg at the dip's 0.85 V} -body {
    lassign [measure pg pg_dip_hold.raw] code figures
    list $code [dict get $figures pg_edges] [near [dict get $figures dip_low_v] 0.85 0.001] \
        [dict exists $figures fall_v] [dict exists $figures hyst_v] \
        [near [dict get $figures rise_v] 1.4 0.001] [near [dict get $figures decide_v] 1.4 0.001]
} -result {0 1 1 0 0 1 1}

test dip-2 {the lowest pg is found in the dip or after it} -body {
    lassign [measure pg pg_dip_sag.raw] codeEarly early
    lassign [measure pg pg_dip_droop.raw] codeLate late
    list $codeEarly [near [dict get $early dip_low_v] 0.80 0.001] \
        $codeLate [near [dict get $late dip_low_v] 0.75 0.001]
} -result {0 1 0 1}

test dip-3 {pg that falls in the dip and rises again gives two edges and a lowest pg of 0} -body {
    lassign [measure pg pg_dip_chatter.raw] code figures
    list $code [dict get $figures pg_edges] [near [dict get $figures dip_low_v] 0.0 1e-9] \
        [near [dict get $figures fall_v] 0.85 0.001]
} -result {0 2 1 1}

test edges-2 {edge times from a given time, with the signal taken as high there} -body {
    source [file join $root measure wave.tcl]
    set time {0 1 2 3 4 5 6}
    set supply {1 1 1 1 1 1 1}
    set values {0 1 1 0 1 0 1}
    list [wave::edge_times $time $values $supply] \
        [wave::edge_times $time $values $supply 0.3 0.7 2 0] \
        [wave::edge_times $time $values $supply 0.3 0.7 2 1]
} -result {{1 4 6} {4 6} {2 4 6}}

# SUPPLY
test supply-1 {mean current of the last 20 us, not 10 or 30, and pg high at the end} -body {
    lassign [measure supply supply_settled.raw] code figures
    list $code [near [dict get $figures supply_na] 362.5 0.1] [dict get $figures pg_high]
} -result {0 1 1}

test supply-2 {pg at a fifth of vout reads low} -body {
    lassign [measure supply supply_pg_low.raw] code figures
    list $code [near [dict get $figures supply_na] 362.5 0.1] [dict get $figures pg_high]
} -result {0 1 0}

test supply-3 {a current fed back into the source reads negative} -body {
    lassign [measure supply supply_reversed.raw] code figures
    list $code [near [dict get $figures supply_na] -362.5 0.1]
} -result {0 1}

# BROWN-OUT
test brownout-1 {a pin pulled down 0.963 us after vout passes 0.7 V, and a rise after recovery} -body {
    lassign [measure brownout brownout_good.raw] code figures
    list $code [dict get $figures pg_before] [near [dict get $figures vout_min_v] 0.02 0.0005] \
        [near [dict get $figures dead_us] 0.963 0.01] [dict get $figures recovered]
} -result {0 1 1 1 1}

test brownout-2 {the falling threshold comes from the raw file: 0.8 V gives 1.111 us} -body {
    lassign [measure brownout brownout_good_080.raw] code figures
    list $code [near [dict get $figures dead_us] 1.111 0.01]
} -result {0 1}

test brownout-3 {a pin that decays from 1.4 V with 10 us stays above 0.3 V for 14.367 us of the collapse; the lowest vout late in the hold} -body {
    lassign [measure brownout brownout_stuck.raw] code figures
    list $code [near [dict get $figures dead_us] 14.367 0.01] [dict get $figures recovered] \
        [near [dict get $figures vout_min_v] 0.02 0.0005]
} -result {0 1 1 1}

test brownout-4 {a rise while vout is still under 0.9 V, or no rise, is no recovery} -body {
    lassign [measure brownout brownout_early.raw] codeEarly early
    lassign [measure brownout brownout_none.raw] codeNone none
    list $codeEarly [dict get $early recovered] [near [dict get $early dead_us] 0.963 0.01] \
        $codeNone [dict get $none recovered]
} -result {0 0 1 0 0}

test brownout-5 {pg low before the event reads pg_before 0 and its later rise is a recovery} -body {
    lassign [measure brownout brownout_unready.raw] code figures
    list $code [dict get $figures pg_before] [near [dict get $figures dead_us] 0.0 1e-9] \
        [dict get $figures recovered]
} -result {0 0 1 1}

test brownout-6 {a run whose event never starts fails with no figure} -body {
    lassign [measure brownout brownout_no_event.raw] code figures
    list [expr {$code != 0}] [dict size $figures]
} -result {1 0}

test edges-1 {a low pg on a supply at or below zero is no edge} -body {
    source [file join $root measure wave.tcl]
    wave::edges {0 1e-6 2e-6 3e-6} {0.0 0.0 1.0 1.0} {-1e-22 0.0 1.0 1.0}
} -result 1

# NO LOAD
test noload-1 {the peak is found early or late} -body {
    lassign [measure noload noload_early.raw] codeEarly early
    lassign [measure noload noload_late.raw] codeLate late
    list $codeEarly [near [dict get $early vmax_v] 1.7 0.001] \
        $codeLate [near [dict get $late vmax_v] 1.7 0.001]
} -result {0 1 0 1}

# SLOW START, OSCILLATOR, PUMP AND CLAMP
test modestart-1 {phase and amplitude of the seeded start} -body {
    lassign [measure modestart startup_antiphase.raw] codeAnti anti
    lassign [measure modestart startup_quadrature.raw] codeQuad quad
    list $codeAnti [near [dict get $anti phase_deg] 180 0.5] [near [dict get $anti amplitude_v] 0.4 0.002] \
        $codeQuad [near [dict get $quad phase_deg] 90 0.5]
} -result {0 1 1 0 1}

test esro-1 {standing current per stage} -body {
    lassign [measure esro esro_standing.raw] code figures
    list $code [near [dict get $figures stage_ua] 175 0.1]
} -result {0 1}

test pump-1 {smallest middle step, early or late, and not an end step} -body {
    lassign [measure pump pump_early_min.raw] codeEarly early
    lassign [measure pump pump_late_min.raw] codeLate late
    list $codeEarly [near [dict get $early stage_min_v] 0.25 0.001] \
        [near [dict get $early step1_v] 0.1 0.001] [near [dict get $early vout_v] 2.45 0.001] \
        $codeLate [near [dict get $late stage_min_v] 0.25 0.001] [near [dict get $late step7_v] 0.25 0.001]
} -result {0 1 1 1 0 1 1}

test clamp-1 {leakage at 1.0 V and sink current at 1.8 V} -body {
    lassign [measure clamp clamp_sweep.raw] code figures
    list $code [near [dict get $figures leak_na] 10 0.01] [near [dict get $figures sink_1v8_ua] 30.018 0.01]
} -result {0 1 1}

test clampramp-1 {onset on the rippled ramp, and the current below it} -body {
    lassign [measure clampramp clampramp_knee.raw] code figures
    list $code [near [dict get $figures onset_v] 1.491 0.002] [near [dict get $figures ripple_na] 10 0.01]
} -result {0 1 1}

test clampramp-2 {a clamp that never sinks 1 uA leaves its onset out} -body {
    lassign [measure clampramp clampramp_none.raw] code figures
    list $code [dict exists $figures onset_v] [near [dict get $figures ripple_na] 10 0.01]
} -result {0 0 1}

# BROKEN INPUTS
foreach script {startup pg noload modestart esro pump clamp clampramp supply brownout} {
    foreach raw {nothere.raw truncated.raw} {
        test broken-$script-$raw "$script fails on $raw with no figure" -body {
            lassign [measure $script $raw] code figures
            list [expr {$code != 0}] [dict size $figures]
        } -result {1 0}
    }
}

foreach {name raw} {
    missing nothere.raw
    truncated truncated.raw
    no-data no_data.raw
    not-a-number not_a_number.raw
    complex complex.raw
    missing-signal pg_missing_signal.raw
    missing-ready pg_missing_ready.raw
    missing-pgb pg_missing_pgb.raw
    missing-room pg_missing_room.raw
} {
    test broken-$name "$raw fails with no figure" -body {
        lassign [measure pg $raw] code figures
        list [expr {$code != 0}] [dict size $figures]
    } -result {1 0}
}

foreach {script raw} {
    supply supply_missing_current.raw
    supply pg_ramp.raw
    brownout brownout_missing_event.raw
    brownout brownout_missing_threshold.raw
    brownout supply_settled.raw
} {
    test broken-$script-$raw "$script fails on $raw with no figure" -body {
        lassign [measure $script $raw] code figures
        list [expr {$code != 0}] [dict size $figures]
    } -result {1 0}
}

cleanupTests
