start_100mv, attempt 3: seven times the diode saturation current
================================================================

Row start_100mv (stretch, signoff/copstart.limits.toml): the output at
least 0.30 V at 1 uA from 100 mV at tt, start-up bench.

Measured cause: attempt 2 showed that three times the diode width lowers
the pump nodes' swing from 0.88 to 0.79 of the gate amplitude. The model's
Dickson equation, with the division held, gives 0.30 V at 1 uA from the
ring's 0.219 V at seven to ten times the saturation current
(record/stretch_model.csv: 0.10 V at three times, 0.39 V at ten). This
attempt measures whether the division holds far enough for that.

Change: each pump diode W = 420 um (42 fingers of 10 um), in
xschem/pump.sch and layout/pump.tcl (diode_nf 42, which still fits the
33 um pitch); the estimated p-well junction difference in spice/core.spice
from 27 to 62 fF a well.

Run: ``signoff sim signoff/copstart.toml startup --corner
tt,slow_cold,fast_hot --samples 0 --at vdd=0.1,0.15,0.2`` on a branch of
e1b681b with the change, make layout regenerating the pump, the core
extracted, 2026-12-24; a scratch copy of the tt, 100 mV run with the pump
nodes measured. DRC and LVS of the wider pump were not run.

Result: at tt and 100 mV the output read 0.0025 V, lower than before. The
gate amplitude rose to 0.245 V, but the pump nodes swung only 0.141 to
0.144 V, 0.59 of it: the diodes' capacitance now outweighs a third of the
1.8 pF pump capacitor, so the swing that the diodes see fell by more than
their saturation current gained. start_150mv failed at slow_cold (0.233 V,
limit 0.45 V) and pg never rose at tt and 150 mV; at tt and 200 mV the
input was 59.7 uW. Rejected. With the three attempts the row is out of
reach for this ring and an LVT-diode pump: the saturation current that
the output needs comes only with a diode whose capacitance takes the swing
away, and a larger pump capacitor to hold the swing loads the ring's gates
(doc/design_notes.rst, "Stretch rows").
