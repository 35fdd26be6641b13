* Drawn core: oscillator, pump and clamp
.subckt core vin vout d1 d2 d3 d4 g1 g2 g3 g4 vss
xesro vin d1 d2 d3 d4 g1 g2 g3 g4 vss esro
xpump vin g1 g2 g3 g4 vout vss pump
xclamp vout vss clamp
.ends core
