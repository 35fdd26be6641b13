source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file normalize [info script]]] run.tcl]

# With the argument "diode" the bench fits the pump diode, prints its two
# figures and stops, so that a fault in the pump's layout is judged without
# the converter's transient.
if {$argv ni {{} diode}} {
    puts stderr "usage: tclsh model/bench.tcl ?diode?"
    exit 2
}

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set temperature $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set window 1e-6

# The startup bench's output load, and the pad and board load that the tank
# puts on every gate pin.
set outputLoad 1e-6
set outputCapacitance 5e-12
set padCapacitance 1e-12

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

# Writes NAME.sp in its own folder with the corner's header, the cells and the
# SPICE levels above them, runs it there and returns the folder.
proc simulate {name body} {
    global folder root env
    set run [file join $folder $name]
    file mkdir $run
    set handle [open [file join $run $name.sp] w]
    puts $handle "model bench, $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    foreach level {core copstart tank} {
        puts $handle ".include [file join $root spice $level.spice]"
    }
    puts $handle [string trim $body]
    puts $handle ".end"
    close $handle
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$status} {
        fail "$name: ngspice failed ($message), see [file join $run $name.log]"
    }
    return $run
}

# Reads the "name = value" lines that ngspice's print wrote.
proc printed {run file names} {
    set path [file join $run $file]
    if {[catch {open $path} handle]} {
        fail "no printed values in $path"
    }
    set figures [model::figures [read $handle]]
    close $handle
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$name not printed in $path"
        }
    }
    return $figures
}

# Runs a step of the fit and stops the bench when it fails.
proc step {body} {
    if {[catch {uplevel 1 $body} result]} {
        fail $result
    }
    return $result
}

# DIODE SWEEP
# The first pump diode, from vin to n1, with every later node and the gate
# buses grounded and the deep n-well at 1.8 V so that no well junction
# conducts.
set run [simulate diode {
xpump anode 0 0 0 0 well 0 pump
vanode anode 0 0
vnode1 xpump.n1 0 0
vnode2 xpump.n2 0 0
vnode3 xpump.n3 0 0
vnode4 xpump.n4 0 0
vnode5 xpump.n5 0 0
vnode6 xpump.n6 0 0
vnode7 xpump.n7 0 0
vnode8 xpump.n8 0 0
vwell well 0 1.8
.control
set num_threads=1
dc vanode -0.1 0.5 0.005
let vd = v(anode)
let id = -i(vanode)
write diode.raw vd id
.endc
}]
set diode [step {fit::diode [file join $run diode.raw] 0.05 0.20 $temperature}]
if {$argv eq "diode"} {
    puts [format "isat_pa = %.4g" [expr {[dict get $diode isat] * 1e12}]]
    puts [format "n_ideal = %.4f" [dict get $diode n]]
    exit 0
}

# RING DEVICE
# Every gate and drain at vin as before the ring starts. A 5 mV step of the
# gates and then of the drains gives the stage's gm and drain conductance.
set low [expr {$vdd - 0.005}]
set high [expr {$vdd + 0.005}]
set run [simulate device [string map [list LOW $low HIGH $high] {
xesro vin drain drain drain drain gate gate gate gate 0 esro
vsupply vin 0 {vdd}
vdrain drain 0 {vdd}
vgate gate 0 {vdd}
.control
set num_threads=1
dc vgate LOW HIGH 0.005
let id = -i(vdrain) / 4
write gate.raw v(gate) id
dc vdrain LOW HIGH 0.005
let id = -i(vdrain) / 4
write drain.raw v(drain) id
.endc
}]]
set gm [step {fit::slope [file join $run gate.raw] v(gate) id}]
set gmd [step {fit::slope [file join $run drain.raw] v(drain) id}]

# DC CURVES
# A device swept from 0 to 2 V on vout, and the current that the sweep
# source gives it, written as a table of the model.
proc supply_curve {name devices comment} {
    global folder env
    set run [simulate $name [string map [list DEVICES $devices] {
DEVICES
vsweep vout 0 0
.control
set num_threads=1
dc vsweep 0 2 0.01
let isupply = -i(vsweep)
write curve.raw v(vout) isupply
.endc
}]]
    set table [file join $folder $name.txt]
    step {fit::curve [file join $run curve.raw] v(vout) isupply $table "$comment, $env(SIGNOFF_CORNER)"}
    return $table
}

set clampTable [supply_curve clamp {xclamp vout 0 clamp} "clamp current against vout"]

# The reference and the comparator with the pg pad's load.
set loadsTable [supply_curve loads {
xreference vout vref biasn ready 0 noroom reference
xpgcomp vout vref biasn ready pg 0 noroom pgcomp
cpg pg 0 6p
} "reference and comparator supply current against vout"]

# CORE TRANSIENT
# Gate amplitude and frequency of the core with its tank and the bench's
# output load, without the reference and the comparator.
set run [simulate core {
vgen gen 0 pwl(0 0 100n {vdd})
rgen gen vin 5
xcore vin vout d1 d2 d3 d4 g1 g2 g3 g4 0 core
xtank vin d1 d2 d3 d4 g1 g2 g3 g4 0 tank
cout vout 0 5p
vload vout load 0
bload load 0 i = 1u * tanh(max(v(load), 0) / 25m)
.control
set num_threads=1
save v(g1) v(g2) v(vout)
tran 0.5n 20u 0 1n
write core.raw v(g1) v(g2) v(vout)
.endc
}]
set ring [step {fit::ring [file join $run core.raw] {v(g1) v(g2)} $window}]
set gateAmplitude [dict get $ring amplitude]
set coreFrequency [dict get $ring frequency]

# SMALL-SIGNAL LOADS
# The gates driven in antiphase at the ring's frequency with the drains held:
# the current into g1 gives the gate node's capacitance, and each pump node's
# swing over the gate's gives the division between the pump capacitor and the
# node's parasitic capacitance. A lone pump capacitor gives its own value at
# the corner.
set run [simulate ac [string map [list FREQUENCY $coreFrequency] {
xcore vin vout d1 d2 d3 d4 g1 g2 g3 g4 0 core
vsupply vin 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vg1 g1 0 dc {vdd} ac 1
vg2 g2 0 dc {vdd} ac 1 180
vg3 g3 0 dc {vdd} ac 1
vg4 g4 0 dc {vdd} ac 1 180
cout vout 0 5p
xcpump plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vplate plate 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 FREQUENCY FREQUENCY
let cgate = abs(imag(i(vg1))) / (2 * pi * FREQUENCY)
let cpump = abs(imag(i(vplate))) / (2 * pi * FREQUENCY)
let divide = (mag(v(xcore.xpump.n1)) + mag(v(xcore.xpump.n2)) + mag(v(xcore.xpump.n3)) + mag(v(xcore.xpump.n4)) + mag(v(xcore.xpump.n5)) + mag(v(xcore.xpump.n6)) + mag(v(xcore.xpump.n7)) + mag(v(xcore.xpump.n8))) / 8
print cgate cpump divide > ac.txt
.endc
}]]
set small [printed $run ac.txt {cgate cpump divide}]
set pumpCapacitance [dict get $small cpump]
set gateCapacitance [expr {[dict get $small cgate] + $padCapacitance}]
set divide [dict get $small divide]

# CONVERTER TRANSIENT
# The startup bench itself, on the same netlist. It runs 30 us, so that the
# output has recovered from charging the pg pin, which the model does not
# carry.
set handle [open [file join $root bench startup.sp]]
set deck [split [read $handle] \n]
close $handle
set body [lmap line [lrange $deck 1 end] {
    if {[string match -nocase .include* $line] || [string match -nocase .end $line]} continue
    if {[string match {.param run_us = *} $line]} {
        set line {.param run_us = 30}
    }
    set line
}]
if {[lsearch -exact $body {.param run_us = 30}] < 0} {
    error "the startup bench has no run_us parameter to set"
}
set run [simulate converter [join $body \n]]
set transistorOutput [step {
    set wave [raw::read [file join $run startup.raw]]
    set time [raw::signal $wave time]
    set stop [lindex $time end]
    wave::mean $time [raw::signal $wave v(vout)] [expr {$stop - $window}] $stop
}]

# MODEL
set parameters [dict create \
    VIN $vdd I_LOAD $outputLoad TEMP_C $temperature \
    ISAT [dict get $diode isat] N_IDEAL [dict get $diode n] \
    C_PUMP $pumpCapacitance DIVIDE $divide VA_CORE $gateAmplitude GM $gm GMD $gmd C_GATE $gateCapacitance \
    C_OUT $outputCapacitance]
dict set parameters CLAMP_FILE $clampTable
dict set parameters LOADS_FILE $loadsTable
set handle [open [file join $folder parameters.txt] w]
dict for {name value} $parameters {
    puts $handle "$name $value"
}
close $handle
set model [step {model::run $parameters $folder}]

# FIGURES
puts [format "vout_err_pct = %.3f" [expr {100.0 * abs([dict get $model vout_model_v] - $transistorOutput) / $transistorOutput}]]
puts [format "vout_model_v = %.4f" [dict get $model vout_model_v]]
puts [format "vout_transistor_v = %.4f" $transistorOutput]
puts [format "isat_pa = %.4g" [expr {[dict get $diode isat] * 1e12}]]
puts [format "n_ideal = %.4f" [dict get $diode n]]
puts [format "va_gate_v = %.4f" $gateAmplitude]
puts [format "f_core_mhz = %.3f" [expr {$coreFrequency * 1e-6}]]
puts [format "f_model_mhz = %.3f" [dict get $model f_model_mhz]]
puts [format "oscillating = %d" [dict get $model oscillating]]
puts [format "divide = %.4f" $divide]
puts [format "c_pump_pf = %.4f" [expr {$pumpCapacitance * 1e12}]]
puts [format "i_clamp_model_ua = %.4f" [dict get $model i_clamp_ua]]
puts [format "i_loads_model_ua = %.4f" [dict get $model i_loads_ua]]
puts [format "c_gate_pf = %.4f" [expr {$gateCapacitance * 1e12}]]
puts [format "gm_us = %.3f" [expr {$gm * 1e6}]]
puts [format "gmd_us = %.3f" [expr {$gmd * 1e6}]]
