copstart power split at the start-up bench's operating point
* The start-up bench's converter with a zero-volt sense source on every pin
* between the oscillator, the pump, the clamp and the supervisor, so that
* the input power splits into tank loss, ring devices, pump loss and the
* output's shares. The die is wired here as spice/core.spice and
* spice/copstart.spice wire it, with the same estimated routes and well
* junctions; a change there must be made here too.
.include $ROOT/spice/tank.spice

* DIE WITH SENSES
.subckt die_sensed vin vout d1 d2 d3 d4 g1 g2 g3 g4 vss
xesro vin rd1 rd2 rd3 rd4 rg1 rg2 rg3 rg4 vss esro
vring_d1 d1 rd1 0
vring_d2 d2 rd2 0
vring_d3 d3 rd3 0
vring_d4 d4 rd4 0
vring_g1 g1 rg1 0
vring_g2 g2 rg2 0
vring_g3 g3 rg3 0
vring_g4 g4 rg4 0
xpump pvin pg1 pg2 pg3 pg4 pvout vss pump
vpump_g1 g1 pg1 0
vpump_g2 g2 pg2 0
vpump_g3 g3 pg3 0
vpump_g4 g4 pg4 0
vpump_in vin pvin 0
vpump_out pvout vout 0
xclamp cvout vss clamp
vclamp vout cvout 0
xreference svout vref biasn ready vss noroom reference
xpgcomp svout vref biasn ready pg vss noroom pgcomp
vsupervisor vout svout 0
cpg pg vss 6p
* ESTIMATED ROUTES AND WELL JUNCTIONS (as spice/core.spice)
cg1 g1 vss 11f
cg2 g2 vss 11f
cg3 g3 vss 11f
cg4 g4 vss 11f
cvin vin vss 11f
cvout vout vss 6f
cj1 pvin vout 27f
cj2 xpump.n1 vout 27f
cj3 xpump.n2 vout 27f
cj4 xpump.n3 vout 27f
cj5 xpump.n4 vout 27f
cj6 xpump.n5 vout 27f
cj7 xpump.n6 vout 27f
cj8 xpump.n7 vout 27f
cj9 xpump.n8 vout 27f
.ends die_sensed

* GENERATOR
vgen gen 0 pwl(0 0 100n {vdd})
rgen gen vin_source 5
vsense vin_source vin 0

* DIE AND INDUCTORS
.param tank_series = 0
.param tank_l1 = 9u
.param tank_l2 = 18u
.param tank_f = 20meg
xdie vin vout d1 d2 d3 d4 g1 g2 g3 g4 0 die_sensed
xtank vin d1 d2 d3 d4 g1 g2 g3 g4 0 tank series={tank_series} l1={tank_l1} l2={tank_l2} f={tank_f}

* LOADS (as the start-up bench)
.param iload = 1u
.param cout = 5p
cout vout 0 {cout}
vload vout load 0
bload load 0 i = {iload} * tanh(max(v(load), 0) / 25m)

* The shares are means over the last 4 us of a 20 us run, as the start-up
* bench takes its output and input power.
.control
set num_threads=1
save v(vin) v(vout) v(d1) v(d2) v(d3) v(d4) v(g1) v(g2) v(g3) v(g4) i(vsense) i(vload)
+ i(v.xdie.vring_d1) i(v.xdie.vring_d2) i(v.xdie.vring_d3) i(v.xdie.vring_d4)
+ i(v.xdie.vring_g1) i(v.xdie.vring_g2) i(v.xdie.vring_g3) i(v.xdie.vring_g4)
+ i(v.xdie.vpump_g1) i(v.xdie.vpump_g2) i(v.xdie.vpump_g3) i(v.xdie.vpump_g4)
+ i(v.xdie.vpump_in) i(v.xdie.vpump_out) i(v.xdie.vclamp) i(v.xdie.vsupervisor)
tran 0.5n 20u 0 1n uic
let input = v(vin) * i(vsense)
let ring = v(d1) * i(v.xdie.vring_d1) + v(d2) * i(v.xdie.vring_d2) + v(d3) * i(v.xdie.vring_d3)
+ + v(d4) * i(v.xdie.vring_d4) + v(g1) * i(v.xdie.vring_g1) + v(g2) * i(v.xdie.vring_g2)
+ + v(g3) * i(v.xdie.vring_g3) + v(g4) * i(v.xdie.vring_g4)
let pump = v(g1) * i(v.xdie.vpump_g1) + v(g2) * i(v.xdie.vpump_g2) + v(g3) * i(v.xdie.vpump_g3)
+ + v(g4) * i(v.xdie.vpump_g4) + v(vin) * i(v.xdie.vpump_in)
let delivered = v(vout) * i(v.xdie.vpump_out)
let clamp = v(vout) * i(v.xdie.vclamp)
let supervisor = v(vout) * i(v.xdie.vsupervisor)
let load = v(vout) * i(vload)
meas tran p_in avg input from=16u to=20u
meas tran p_ring avg ring from=16u to=20u
meas tran p_pump_in avg pump from=16u to=20u
meas tran p_pump_out avg delivered from=16u to=20u
meas tran p_clamp avg clamp from=16u to=20u
meas tran p_supervisor avg supervisor from=16u to=20u
meas tran p_load avg load from=16u to=20u
meas tran vout_mean avg v(vout) from=16u to=20u
meas tran gate_high max v(g1) from=16u to=20u
meas tran gate_low min v(g1) from=16u to=20u
let pin_uw = p_in * 1e6
let tank_uw = (p_in - p_ring - p_pump_in) * 1e6
let ring_uw = p_ring * 1e6
let pump_loss_uw = (p_pump_in - p_pump_out) * 1e6
let clamp_uw = p_clamp * 1e6
let supervisor_uw = p_supervisor * 1e6
let load_uw = p_load * 1e6
let vout_v = vout_mean
let gate_amplitude_v = (gate_high - gate_low) / 2
let pce_pct = 100 * p_load / p_in
print pin_uw tank_uw ring_uw pump_loss_uw clamp_uw supervisor_uw load_uw vout_v gate_amplitude_v pce_pct
.endc
.end
