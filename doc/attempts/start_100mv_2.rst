start_100mv, attempt 2: three times the diode saturation current
================================================================

Row start_100mv (stretch, signoff/copstart.limits.toml): the output at
least 0.30 V at 1 uA from 100 mV at tt, start-up bench.

Measured cause: as in attempt 1. With the ring's 0.219 V the model's
Dickson equation gives 0.10 V at three times the diode's saturation current
and 0.39 V at ten times (record/stretch_model.csv), because each stage's
diode drop at 1 uA is n phi_t ln(I_L / I_sat), about 0.29 V.

Change: each pump diode W = 180 um (18 fingers of 10 um) instead of 60 um,
in xschem/pump.sch and layout/pump.tcl (diode_nf 18); the estimated p-well
junction difference in spice/core.spice from 27 to 40 fF a well, for the
longer well edge.

Run: ``signoff sim signoff/copstart.toml startup --corner
tt,slow_cold,fast_hot --samples 0 --at vdd=0.1,0.15,0.2`` on a branch of
e1b681b with the change, make layout regenerating the pump, the core
extracted, 2026-12-24. DRC and LVS of the wider pump were not run.

Result: at tt and 100 mV the output read 0.0107 V (gate amplitude
0.230 V). A scratch run of the same widths on the extracted core showed
why: the pump nodes swung 0.174 V instead of 0.193 V (division 0.79
instead of 0.88), so the wider diode's capacitance on the node that it
pumps took back what its saturation current gave. The locked rows:
pin_60uw read 60.46 uW at tt and 200 mV (limit 60) and the input at
fast_hot rose to 73.1 uW; start_150mv (0.7667 V at slow_cold), vout_1ua,
rise_4us (2.82 us at slow_cold) and main_pg held. Rejected.
