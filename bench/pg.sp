pg bench: reference and pgcomp on a slow vout ramp

* CASE
* weak = 0: vout rises to 0.7 V in 0.3 us through 100 kohm, ramps up to
* 1.05 V at 0.01 V/us (a tenth of that with slow = 1), holds, and ramps
* down to 0.5 V.
* weak = 1: vout settles near 0.93 V behind 200 kohm with a 1 uA load, a
* source about as weak as the pump at 150 mV.
.param weak = 0
.param slow = 0
.param rate = {slow > 0.5 ? 1e3 : 1e4}
.param tup = {0.3u + 0.35 / rate}
.param tdown = {tup + 5u + 0.55 / rate}
.param stop = {weak > 0.5 ? 60u : tdown + 1u}
.csparam stop = {stop}

* STIMULUS
vramp ramp 0 pwl(0 0 0.3u 0.7 {tup} 1.05 {tup + 5u} 1.05 {tdown} 0.5)
vstep step 0 pwl(0 0 3u 1.25)
bsource source 0 v = {weak} > 0.5 ? v(step) : v(ramp)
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
save vout pg vref ready
tran 10n $&stop 0 50n
write pg.raw v(vout) v(pg) v(vref) v(ready)
.endc
.end
