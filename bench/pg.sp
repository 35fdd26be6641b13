pg bench: reference and pgcomp on a slow vout ramp

* STIMULUS
* Fast rise to 0.7 V, then 0.01 V/us up to 1.05 V, hold, and back down to 0.7 V.
vsource source 0 pwl(0 0 0.3u 0.7 35.3u 1.05 40.3u 1.05 75.3u 0.7)
rsource source vout 100k
cout vout 0 5p

* DEVICES
xreference vout vref ibias ready 0 reference
xpgcomp vout vref ibias ready pg 0 pgcomp

* PAD AND RECEIVER
cpad pg 0 1p
creceiver pg 0 5p

.control
set num_threads=1
save vout pg vref ready
tran 10n 76u 0 50n
write pg.raw v(vout) v(pg) v(vref) v(ready)
.endc
.end
