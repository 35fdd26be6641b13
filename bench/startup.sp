copstart start-up from a generator step
.include $ROOT/spice/core.spice
.include $ROOT/spice/copstart.spice
.include $ROOT/spice/tank.spice

* GENERATOR
vgen gen 0 pwl(0 0 100n {vdd})
rgen gen vin_source 5
vsense vin_source vin 0

* DIE AND INDUCTORS
.param tank_series = 0
.param tank_cs1 = 0
.param tank_cs2 = 0
xdie vin vout pg d1 d2 d3 d4 g1 g2 g3 g4 0 copstart
xtank vin d1 d2 d3 d4 g1 g2 g3 g4 0 tank series={tank_series} cs1={tank_cs1} cs2={tank_cs2}

* LOADS
* The load sink fades out below 0.1 V, as a real load does, so that it
* cannot pull vout below ground before the pump runs.
.param iload = 1u
.param cout = 5p
cout vout 0 {cout}
vload vout load 0
bload load 0 i = {iload} * tanh(max(v(load), 0) / 25m)
cpg pg 0 6p  $ pad and microcontroller input

* RUN LENGTH
* From 125 to 175 mV the output settles near the power-good threshold, and
* pg needs about 60 us to show whether it gives one clean edge. At 100 mV
* the pump does not lift the output, which 20 us shows. run_us sets another
* length.
.param run_us = 0
.param stop = {run_us > 0 ? run_us * 1u : vdd < 0.175 && vdd > 0.125 ? 60u : 20u}
.csparam stop = {stop}

* The generator starts at 0 V, so the run starts from zero (uic) and skips
* the operating point, whose Newton steps can take a res_xhigh_po body to
* an overflow that ngspice reports as an error.
.control
set num_threads=1
save v(vout) v(vin) i(vsense) i(vload) v(pg) v(xdie.vref) v(xdie.xpgcomp.pgb) v(g1) v(g2)
tran 0.5n $&stop 0 1n uic
let vref = v(xdie.vref)
let pgb = v(xdie.xpgcomp.pgb)
write startup.raw v(vout) v(vin) i(vsense) i(vload) v(pg) vref pgb v(g1) v(g2)
.endc
.end
