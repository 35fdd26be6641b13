start_100mv, attempt 1: a larger L2/L1
======================================

Row start_100mv (stretch, signoff/copstart.limits.toml): the output at
least 0.30 V at 1 uA from 100 mV at tt, start-up bench.

Measured cause: at tt and 100 mV the ring's gate amplitude is 0.219 V, and
the model's Dickson equation needs 0.256 V for 0.30 V at 1 uA with the
nine drawn stages (record/stretch_model.csv); the output stays at 0.0116 V
(clean-clone CI run of deba630). The drains swing about the input, so the
gate amplitude is the gate to drain ratio times the input.

Change: L2 from 18 to 27 uH (K = 3 instead of 2), L1 at 9 uH, the tank's
Q peaking at 8 at 17.3 MHz. The tank is off chip, so no drawn cell changes.

Run: ``signoff sim signoff/copstart.toml startup --corner
tt,slow_cold,fast_hot --samples 0 --at vdd=0.1,0.15,0.2`` on a branch of
e1b681b with spice/tank.spice changed, drawn core extracted, reference and
pgcomp as schematics, 2026-12-24.

Result: at tt and 100 mV the gate amplitude rose to 0.226 V and the output
to 0.0177 V. The locked rows moved the wrong way: pin_60uw read 72.2 uW at
tt and 200 mV (limit 60), and the input power at fast_hot rose to 87.5 uW;
pce at tt and 200 mV fell to 2.04 %. start_150mv (1.0117 V at slow_cold),
vout_1ua, rise_4us (3.30 us at slow_cold) and main_pg held. The pump's load
adds G_o (1 + K) to the gain that the ring needs (thesis, equation 2.31),
so the higher ratio mostly goes into a stronger swing at 200 mV and more
loss, not into the swing at 100 mV. Rejected.
