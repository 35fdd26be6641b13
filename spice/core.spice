* Drawn core: oscillator, pump and clamp
.subckt core vin vout d1 d2 d3 d4 g1 g2 g3 g4 vss
xesro vin d1 d2 d3 d4 g1 g2 g3 g4 vss esro
xpump vin g1 g2 g3 g4 vout vss pump
xclamp vout vss clamp

* JOINING ROUTES
* Estimated metal2 routes between the three layouts, 2 um wide, from Magic's
* coefficients for metal2 over the substrate (17.5 aF/um2 and 37.8 aF/um of
* edge): 100 um from the oscillator to each pump gate bus and of vin, 50 um
* of vout from the pump to the clamp.
cg1 g1 vss 11f
cg2 g2 vss 11f
cg3 g3 vss 11f
cg4 g4 vss 11f
cvin vin vss 11f
cvout vout vss 6f

* P-WELL JUNCTIONS
* Magic extracts each pump diode's p-well to deep n-well junction as area
* capacitance only, about 8 fF for the 65 um2 well, while the kit's pw2dn
* model gives about 35 fF with its 35 um of edge at ss and 0.5 V of reverse
* bias. The difference is added here from each well (the diode's anode) to
* vout, by hierarchical node name, because the wells are inside the pump.
cj1 vin vout 27f
cj2 xpump.n1 vout 27f
cj3 xpump.n2 vout 27f
cj4 xpump.n3 vout 27f
cj5 xpump.n4 vout 27f
cj6 xpump.n5 vout 27f
cj7 xpump.n6 vout 27f
cj8 xpump.n7 vout 27f
cj9 xpump.n8 vout 27f
.ends core
