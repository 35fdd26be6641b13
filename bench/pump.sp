pump alone, driven by four sinusoidal gates

.param va=0.4
.param fosc=30e6
.param iload=1.17u

* SUPPLY AND GATE DRIVE
vgen gen 0 {vdd}
rgen gen vin 5
va1 ga1 0 sin({vdd} {va} {fosc} 0 0 0)
vb2 gb2 0 sin({vdd} {va} {fosc} 0 0 180)
va3 ga3 0 sin({vdd} {va} {fosc} 0 0 0)
vb4 gb4 0 sin({vdd} {va} {fosc} 0 0 180)
rs1 ga1 g1 100
rs2 gb2 g2 100
rs3 ga3 g3 100
rs4 gb4 g4 100

xpump vin g1 g2 g3 g4 vout 0 pump

* LOAD
* The sink ramps up over 1 us so that the operating point does not pull vout
* below ground through the diode chain.
cload vout 0 5p
iload vout 0 pwl(0 0 1u {iload})

.control
set num_threads=1
save v(vin) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5) v(xpump.n6) v(xpump.n7) v(xpump.n8) v(vout) i(vgen)
tran 0.2n 20u 0 1n

write pump.raw v(vin) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5) v(xpump.n6) v(xpump.n7) v(xpump.n8) v(vout)
.endc
.end
