pce_5pct, attempt 2: four times the inductance
==============================================

Row pce_5pct (stretch, signoff/copstart.limits.toml): load power over
input power at least 5 % at 200 mV and 1 uA at tt, start-up bench.

Measured cause: as in attempt 1, which brought the ring and tank from
42.3 to 33.3 uW with twice the inductance; halving them needs w L about
doubled, four times the inductance at the same capacitance.

Change: L1 = 36 uH and L2 = 72 uH, the tank's Q peaking at 8 at 10 MHz.
Off chip; no drawn cell changes.

Run: ``signoff sim signoff/copstart.toml startup --corner
tt,slow_cold,fast_hot --samples 0 --at vdd=0.1,0.15,0.2`` on a branch of
e1b681b with spice/tank.spice changed, drawn core extracted, 2026-12-24.

Result: pce 3.80 % at tt and 200 mV (input 37.9 uW, output 1.4405 V,
9.1 MHz). rise_4us failed at slow_cold, 4.017 us against 4 us: the ring
at half the frequency builds up and pumps half as fast. At 150 mV pg
never rose at tt and fast_hot (pg_rises_150mv failed; the output settled
at 0.864 and 0.841 V). start_150mv (0.544 V at slow_cold), vout_1ua,
main_pg (0.937 V at slow_cold) and pin_60uw held. Rejected.
