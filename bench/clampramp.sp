clamp onset on a rippled output ramp
* STIMULUS
* vout climbs at 0.1 V/us, about the rate at which the pump nears its ceiling,
* with 40 mV peak to peak of 40 MHz pump ripple on top. The ripple is what lifted
* the tap of the first clamp and made it sink below its DC knee.
vramp ramp 0 pwl(0 0 1u 1.0 9u 1.8)
vripple vout ramp sin(0 20m 40meg)
xclamp vout 0 clamp

.control
set num_threads=1
save v(ramp) v(vout) i(vripple)
tran 1n 9u 0 1n
let iclamp = -i(vripple)
write clampramp.raw v(ramp) v(vout) iclamp
.endc
.end
