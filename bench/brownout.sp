copstart brown-out: the output pulled down with power-good high

.include $ROOT/spice/core.spice
.include $ROOT/spice/copstart.spice
.include $ROOT/spice/tank.spice

* CASE
* The converter starts from a generator step to vdd and settles with pg
* high. At start the output is pulled down, and the run lasts until pg can
* have risen again after the output recovers.
* event = 1: the load steps from 1 to 10 uA for 15 us and back.
* event = 2: the generator drops to half of vdd for 20 us and back.
* vfall is the falling threshold against which the pin is judged, under
* the lowest static falling threshold of pgcomp over tt, slow_cold,
* fast_hot, fs, 70 C and sf, 0 C (0.773 V at fast_hot, nominal).
.param event = 1
.param vfall = 0.75
.param start = 25u
.param hold = {event > 1.5 ? 20u : 15u}
.param recovery = 25u
.param edge = 100n
.param stop = {start + hold + recovery}
.csparam stop = {stop}

* GENERATOR
.param low = {event > 1.5 ? 0.5 * vdd : vdd}
vgen gen 0 pwl(0 0 100n {vdd} {start} {vdd} {start + edge} {low}
+ {start + hold} {low} {start + hold + edge} {vdd})
rgen gen vin_source 5
vsense vin_source vin 0

* DIE AND INDUCTORS
.param tank_series = 0
xdie vin vout pg d1 d2 d3 d4 g1 g2 g3 g4 0 copstart
xtank vin d1 d2 d3 d4 g1 g2 g3 g4 0 tank series={tank_series}

* LOADS
* The load sink fades out below 0.1 V, as in the start-up bench. vdemand
* carries the load current in amperes as its voltage.
.param high = {event > 1.5 ? 1u : 10u}
vdemand demand 0 pwl(0 1u {start} 1u {start + edge} {high}
+ {start + hold} {high} {start + hold + edge} 1u)
cout vout 0 5p
vload vout load 0
bload load 0 i = v(demand) * tanh(max(v(load), 0) / 25m)
cpg pg 0 6p  $ pad and microcontroller input

* MARKERS
* The event's start and the falling threshold, for the measurement.
vevent event 0 pwl(0 0 {start} 0 {start + edge} 1)
vthreshold threshold 0 {vfall}

* The generator starts at 0 V, so the run starts from zero (uic) and skips
* the operating point, whose Newton steps can take a res_xhigh_po body to
* an overflow that ngspice reports as an error. The marker and demand
* sources take their values at the first time step.
.control
set num_threads=1
save v(vout) v(vin) v(pg) v(demand) v(event) v(threshold) v(xdie.vref) v(xdie.xpgcomp.pgb)
tran 0.5n $&stop 0 1n uic
let vref = v(xdie.vref)
let pgb = v(xdie.xpgcomp.pgb)
write brownout.raw v(vout) v(vin) v(pg) v(demand) v(event) v(threshold) vref pgb
.endc
.end
