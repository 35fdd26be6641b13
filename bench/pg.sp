pg bench: reference and pgcomp on a slow vout ramp

* CASE
* ramp = 0, weak = 0: vout rises to 0.7 V in 0.3 us through 100 kohm,
* ramps up to 1.05 V at rate (V/us), holds, and ramps down to 0.5 V. The
* default rate is slow enough that the thresholds are static.
* ramp > 0: vout ramps from zero at ramp (V/us) to 1.05 V and holds, as in
* a start-up.
* weak = 1: vout settles near 0.93 V behind 200 kohm with a 1 uA load, a
* source about as weak as the pump at 150 mV.
.param weak = 0
.param ramp = 0
.param rate = 0.001
.param slope = {rate * 1e6}
.param tup = {0.3u + 0.35 / slope}
.param tdown = {tup + 5u + 0.55 / slope}
.param trise = {ramp > 0 ? 1.05 / (ramp * 1e6) : 1u}
.param stop = {weak > 0.5 ? 60u : ramp > 0 ? trise + 30u : tdown + 1u}
.csparam stop = {stop}

* STIMULUS
vslow slow 0 pwl(0 0 0.3u 0.7 {tup} 1.05 {tup + 5u} 1.05 {tdown} 0.5)
vfast fast 0 pwl(0 0 {trise} 1.05)
vstep step 0 pwl(0 0 3u 1.25)
bsource source 0 v = {weak} > 0.5 ? v(step) : {ramp} > 0 ? v(fast) : v(slow)
rsource source vout {weak > 0.5 ? 200k : 100k}
cout vout 0 5p
vload vout load 0
bload load 0 i = {weak} * 1u * tanh(max(v(load), 0) / 25m)

* DEVICES
xreference vout vref biasn ready 0 reference
xpgcomp vout vref biasn ready pg 0 pgcomp

* PAD AND RECEIVER
cpad pg 0 1p
creceiver pg 0 5p

.control
set num_threads=1
save vout pg vref ready xpgcomp.pgb xpgcomp.above xpgcomp.room xpgcomp.tail
tran 10n $&stop 0 50n
let pgb = v(xpgcomp.pgb)
let above = v(xpgcomp.above)
let room = v(xpgcomp.room)
let tail = v(xpgcomp.tail)
write pg.raw v(vout) v(pg) v(vref) v(ready) pgb above room tail
.endc
.end
