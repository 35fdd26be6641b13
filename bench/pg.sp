pg bench: reference and pgcomp on a slow vout ramp

* CASE
* ramp = 0, weak = 0: vout rises to 0.7 V in 0.3 us through 100 kohm,
* ramps up to 1.05 V at rate (V/us), holds, and ramps down to 0.5 V. The
* default rate is slow enough that the thresholds are static.
* static = 1 (the default): as ramp = 0, but vout holds 0.7 V for settle so
* that the reference settles, then crosses the threshold window only, driven
* through 1 kohm so that the pin's charging current (up to 1.6 uA through the
* pull-up) moves vout by under 2 mV where the thresholds are read: up at
* four times rate to 0.79 V, at rate to 1.0 V, down at four times rate to
* 0.87 V and at rate to 0.68 V, with time steps of up to 100 ns. The fast
* legs end at least 27 mV short of every threshold seen, more than five of
* the comparator's 10 us lags at rate. Halving rate moves each threshold
* by the change that record/pg_thresholds.csv gives (make record-pg). A DC
* sweep each way gives no thresholds, because its points in the window jump
* between the two branches.
* ramp > 0: vout ramps from zero at ramp (V/us) to 1.05 V and holds, as in
* a start-up.
* weak = 1: vout settles near 0.93 V behind 200 kohm with a 1 uA load, a
* source about as weak as the pump at 150 mV.
* dip = 1: vout rises to 1.4 V (the clamp level) in 2 us behind 10 kohm,
* so that it follows the source within 15 mV at the supervisor's current,
* and at 40 us dips at 1 V/us to 0.85 V, holds 2 us and returns.
.param weak = 0
.param ramp = 0
.param dip = 0
.param static = 1
.param rate = 0.0005
.param slope = {rate * 1e6}
.param tup = {0.3u + 0.35 / slope}
.param tdown = {tup + 5u + 0.55 / slope}
.param settle = 30u
.param wlow = {settle + 0.09 / (4 * slope)}
.param wup = {wlow + 0.21 / slope}
.param whigh = {wup + 5u + 0.13 / (4 * slope)}
.param wdown = {whigh + 0.19 / slope}
.param trise = {ramp > 0 ? 1.05 / (ramp * 1e6) : 1u}
.param tdip = 40u
.param stop = {weak > 0.5 ? 60u : dip > 0.5 ? tdip + 28u : ramp > 0 ? trise + 30u : static > 0.5 ? wdown + 1u : tdown + 1u}
.param maxstep = {static > 0.5 && weak < 0.5 && dip < 0.5 && ramp <= 0 ? 100n : 50n}
.csparam stop = {stop}
.csparam maxstep = {maxstep}

* STIMULUS
vslow slow 0 pwl(0 0 0.3u 0.7 {tup} 1.05 {tup + 5u} 1.05 {tdown} 0.5)
vwindow window 0 pwl(0 0 0.3u 0.7 {settle} 0.7 {wlow} 0.79 {wup} 1.0 {wup + 5u} 1.0 {whigh} 0.87
+ {wdown} 0.68)
vfast fast 0 pwl(0 0 {trise} 1.05)
vstep step 0 pwl(0 0 3u 1.25)
vdip dipped 0 pwl(0 0 2u 1.4 {tdip} 1.4 {tdip + 0.55u} 0.85 {tdip + 2.55u} 0.85 {tdip + 3.1u} 1.4)
bsource source 0 v = {weak} > 0.5 ? v(step) : {dip} > 0.5 ? v(dipped) : {ramp} > 0 ? v(fast) :
+ {static} > 0.5 ? v(window) : v(slow)
rsource source vout {weak > 0.5 ? 200k : dip > 0.5 ? 10k : ramp > 0 ? 100k : static > 0.5 ? 1k : 100k}
cout vout 0 5p
vload vout load 0
bload load 0 i = {weak} * 1u * tanh(max(v(load), 0) / 25m)

* DEVICES
xreference vout vref biasn ready 0 noroom reference
xpgcomp vout vref biasn ready pg 0 noroom pgcomp

* PAD AND RECEIVER
cpad pg 0 1p
creceiver pg 0 5p

* Every source starts at 0 V, so the run starts from zero (uic) and skips
* the operating point, whose Newton steps can take a res_xhigh_po body to
* an overflow that ngspice reports as an error.
.control
set num_threads=1
save vout pg vref ready xpgcomp.pgb xpgcomp.above xpgcomp.room xpgcomp.tail xpgcomp.mirror xpgcomp.right
tran 10n $&stop 0 $&maxstep uic
let pgb = v(xpgcomp.pgb)
let above = v(xpgcomp.above)
let room = v(xpgcomp.room)
write pg.raw v(vout) v(pg) v(vref) v(ready) pgb above room v(xpgcomp.tail) v(xpgcomp.mirror) v(xpgcomp.right)
.endc
.end
