clamp alone, vout swept from 0 to 2 V

vsweep vout 0 0
xclamp vout 0 clamp

.control
set num_threads=1
save v(vout) i(vsweep)
dc vsweep 0 2 0.005
let iclamp = -i(vsweep)

write clamp.raw v(vout) iclamp
.endc
.end
