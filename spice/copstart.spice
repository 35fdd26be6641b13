* Die: core with the reference and power-good comparator, both fed from vout
.subckt copstart vin vout pg d1 d2 d3 d4 g1 g2 g3 g4 vss
xcore vin vout d1 d2 d3 d4 g1 g2 g3 g4 vss core
xreference vout vref biasn ready vss noroom reference
xpgcomp vout vref biasn ready pg vss noroom pgcomp
.ends copstart
