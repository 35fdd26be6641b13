copstart start from a seeded wrong mode on a slowly rising input
.include $ROOT/spice/core.spice
.include $ROOT/spice/copstart.spice
.include $ROOT/spice/tank.spice

* GENERATOR
* Held at 100 mV with the ring seeded in quadrature (mode = 1) or in phase
* (mode = 0), then raised to vdd over 4 us. The ramp is slow enough that the
* kick capacitors add nothing, so the ring keeps whatever mode wins.
.param vlow = 0.1
.param quadrature = {mode}
.param kick = 20m
vgen gen 0 pwl(0 {vlow} 4u {vlow} 8u {vdd})
rgen gen vin 5

* DIE AND INDUCTORS
.param tank_series = 0
xdie vin vout pg d1 d2 d3 d4 g1 g2 g3 g4 0 copstart
xtank vin d1 d2 d3 d4 g1 g2 g3 g4 0 tank series={tank_series}
.ic v(g1)={vlow + kick} v(g2)={vlow + kick * (1 - quadrature)}
+ v(g3)={vlow + kick * (1 - 2 * quadrature)} v(g4)={vlow + kick * (1 - quadrature)}

* LOADS
cout vout 0 5p
vload vout load 0
bload load 0 i = 1u * tanh(max(v(load), 0) / 25m)
cpg pg 0 6p  $ pad and microcontroller input

.control
set num_threads=1
save v(g1) v(g2)
tran 0.5n 20u 0 1n
write modestart.raw v(g1) v(g2)
.endc
.end
