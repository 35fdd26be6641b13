source [file join [file dirname [file dirname [file normalize [info script]]]] model run.tcl]

# Usage: tclsh tools/stretch_model.tcl OUTPUT PARAMETERS POWER_SPLIT
# What the stretch rows ask of the oscillator and the pump, from the model's
# own equations (the Dickson output with the Bessel function I0) at the
# corner whose fitted parameters are in PARAMETERS (the model bench's
# parameters.txt). The ring's gate amplitude at 100 mV comes from the
# transistors, in the power split record at tt (make record-power). Three
# tables go into one CSV:
#   required: the gate amplitude that gives 0.30 V at 1 uA from 100 mV, for
#             stage counts and saturation currents around the drawn pump's;
#   at_100mv: the output at the measured 100 mV amplitude against the same;
#   at_200mv: the output, clamp current and pump input power at 200 mV for
#             gate amplitudes from the present one down.
lassign $argv output parametersPath powerPath
if {$argc != 3} {
    puts stderr "usage: tclsh tools/stretch_model.tcl OUTPUT PARAMETERS POWER_SPLIT"
    exit 2
}
source [file join [file dirname [file normalize [info script]]] records.tcl]
set amplitude100 ""
foreach row [read_record $powerPath] {
    if {[dict get $row corner] eq "tt" && [dict get $row vdd_v] == 0.1} {
        set amplitude100 [dict get $row gate_amplitude_v]
    }
}
if {![string is double -strict $amplitude100]} {
    puts stderr "$powerPath: no gate amplitude at tt and 100 mV"
    exit 1
}
if {[catch {model::read_parameters $parametersPath} fitted]} {
    puts stderr $fitted
    exit 1
}
set scratch [file join [file dirname $output] stretch_model_runs]
file mkdir $scratch

proc run {parameters} {
    global scratch
    if {[catch {model::run $parameters $scratch} figures]} {
        puts stderr $figures
        exit 1
    }
    return $figures
}

set stages {7 9 11 13}
set isatFactors {1 3 10}
set target 0.30
set drawnStages 9   ;# the model's default, the drawn pump's nine diodes
set fittedIsat [dict get $fitted ISAT]
set rows {}

# REQUIRED GATE AMPLITUDE
# The output rises with the amplitude, so bisection brackets it; the model
# settles from zero output, so an amplitude under the bracket is a miss.
foreach n $stages {
    foreach factor $isatFactors {
        set parameters [dict merge $fitted [dict create VIN 0.1 I_LOAD 1e-6 N $n \
            ISAT [expr {$fittedIsat * $factor}]]]
        set low 0.15
        set high 0.60
        while {$high - $low > 0.001} {
            set middle [expr {0.5 * ($low + $high)}]
            dict set parameters VA_CORE $middle
            if {[dict get [run $parameters] vout_model_v] >= $target} {
                set high $middle
            } else {
                set low $middle
            }
        }
        lappend rows [format "required,%d,%g,%.4f,%.2f,%.4f,,," $n $factor [expr {$fittedIsat * 1e12 * $factor}] \
            0.100 $high]
    }
}

# OUTPUT AT THE MEASURED 100 MV AMPLITUDE
foreach n $stages {
    foreach factor {1 3 10 30 100} {
        set parameters [dict merge $fitted [dict create VIN 0.1 I_LOAD 1e-6 N $n \
            ISAT [expr {$fittedIsat * $factor}] VA_CORE $amplitude100]]
        set figures [run $parameters]
        lappend rows [format "at_100mv,%d,%g,%.4f,%.2f,%.4f,%.4f,%.4f,%.3f" $n $factor \
            [expr {$fittedIsat * 1e12 * $factor}] 0.100 $amplitude100 [dict get $figures vout_model_v] \
            [dict get $figures i_clamp_ua] [dict get $figures pin_model_uw]]
    }
}

# PUMP AT 200 MV
foreach amplitude {0.377 0.35 0.33 0.31 0.29 0.27} {
    set parameters [dict merge $fitted [dict create VIN 0.2 I_LOAD 1e-6 VA_CORE $amplitude]]
    set figures [run $parameters]
    lappend rows [format "at_200mv,%d,1,%.4f,%.2f,%.4f,%.4f,%.4f,%.3f" $drawnStages \
        [expr {$fittedIsat * 1e12}] 0.200 $amplitude [dict get $figures vout_model_v] \
        [dict get $figures i_clamp_ua] [dict get $figures pin_model_uw]]
}
file delete -force $scratch

write_record $output [list \
    "written by make record-stretch (tools/stretch_model.tcl) on\
    [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the model parameters in $parametersPath" \
    "required: gate amplitude for 0.30 V at 1 uA from 100 mV; at_100mv and at_200mv: the model's output at the given amplitude"] \
    "table,stages,isat_factor,isat_pa,vin_v,gate_amplitude_v,vout_model_v,i_clamp_ua,pin_pump_uw" $rows
