esro standing current with every gate and drain held at the input
* Before the ring oscillates every gate and drain sits at vin, so each stage
* conducts at VGS = VDS = vin. The 5 ohm source stands for the generator.
vgen gen 0 {vdd}
rgen gen vhold 5
vsense vhold vin 0
xesro vin vin vin vin vin vin vin vin vin 0 esro

.control
set num_threads=1
save v(vin) i(vsense)
tran 1n 1u
write esro.raw v(vin) i(vsense)
.endc
.end
