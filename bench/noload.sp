copstart unloaded output at the highest input
.include $ROOT/spice/core.spice
.include $ROOT/spice/copstart.spice
.include $ROOT/spice/tank.spice

* GENERATOR
vgen gen 0 pwl(0 0 100n {vdd})
rgen gen vin 5

* DIE AND INDUCTORS
.param tank_series = 0
.param tank_cs1 = 0
.param tank_cs2 = 0
xdie vin vout pg d1 d2 d3 d4 g1 g2 g3 g4 0 copstart
xtank vin d1 d2 d3 d4 g1 g2 g3 g4 0 tank series={tank_series} cs1={tank_cs1} cs2={tank_cs2}

* LOADS
cout vout 0 5p
cpg pg 0 6p  $ pad and microcontroller input

* The generator starts at 0 V, so the run starts from zero (uic) and skips
* the operating point, whose Newton steps can take a res_xhigh_po body to
* an overflow that ngspice reports as an error.
.control
set num_threads=1
save v(vout)
tran 0.5n 30u 0 1n uic
write noload.raw v(vout)
.endc
.end
