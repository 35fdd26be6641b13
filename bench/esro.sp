* esro with tank and pump-equivalent load
.include $ROOT/spice/tank.spice

* GENERATOR
vgen gen 0 pwl(0 0 100n {vdd})
rgen gen vmeas 5
vmeas vmeas vin 0

* OSCILLATOR
xesro vin d1 d2 d3 d4 g1 g2 g3 g4 0 esro
xtank vin d1 d2 d3 d4 g1 g2 g3 g4 0 tank

* PUMP EQUIVALENT
* Each gate carries two 2 pF pump caps in series with a 0.3 pF pump node, and
* 40 kohm for the power the pump takes at 1 uA out. The resistor is AC coupled
* because the pump draws no DC current from a gate. The 1 Gohm resistors stand
* for diode leakage and give the floating nodes a DC path.
cp1a g1 n1a 2p
cp1b g1 n1b 2p
cn1a n1a 0 0.3p
cn1b n1b 0 0.3p
rn1a n1a 0 1g
rn1b n1b 0 1g
rp1 g1 nr1 40k
cr1 nr1 0 20p

cp2a g2 n2a 2p
cp2b g2 n2b 2p
cn2a n2a 0 0.3p
cn2b n2b 0 0.3p
rn2a n2a 0 1g
rn2b n2b 0 1g
rp2 g2 nr2 40k
cr2 nr2 0 20p

cp3a g3 n3a 2p
cp3b g3 n3b 2p
cn3a n3a 0 0.3p
cn3b n3b 0 0.3p
rn3a n3a 0 1g
rn3b n3b 0 1g
rp3 g3 nr3 40k
cr3 nr3 0 20p

cp4a g4 n4a 2p
cp4b g4 n4b 2p
cn4a n4a 0 0.3p
cn4b n4b 0 0.3p
rn4a n4a 0 1g
rn4b n4b 0 1g
rp4 g4 nr4 40k
cr4 nr4 0 20p

.control
set num_threads=1
save v(g1) v(g2) v(g3) v(g4) v(d1) v(vin) i(vmeas)
tran 0.1n 4u 0 1n
write esro.raw v(g1) v(g2) v(g3) v(g4) v(d1) v(vin) i(vmeas)
.endc
.end
