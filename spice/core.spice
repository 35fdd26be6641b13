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
.ends core
