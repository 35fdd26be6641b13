pce_5pct, attempt 1: twice the inductance
=========================================

Row pce_5pct (stretch, signoff/copstart.limits.toml): load power over
input power at least 5 % at 200 mV and 1 uA at tt, start-up bench.

Measured cause: 2.569 % (clean-clone CI run of deba630). Of the 57.0 uW
input at tt and 200 mV, the tank takes 18.5 uW and the ring devices 23.7 uW
(record/power_split.csv); 5 % allows 29.3 uW in all. The drains swing about
the input, and at a given swing the tank's loss goes as 1 / (Q w L) with Q
fixed at 8.

Change: L1 = 18 uH and L2 = 36 uH instead of 9 and 18 uH, the tank's Q
peaking at 8 at 14.1 MHz. Off chip; no drawn cell changes.

Run: ``signoff sim signoff/copstart.toml startup --corner
tt,slow_cold,fast_hot --samples 0 --at vdd=0.1,0.15,0.2`` on a branch of
e1b681b with spice/tank.spice changed, drawn core extracted, 2026-12-24.

Result: pce 3.13 % at tt and 200 mV (input 46.5 uW, output 1.455 V,
13.4 MHz). start_150mv (0.675 V at slow_cold), vout_1ua, rise_4us
(3.63 us at slow_cold), main_pg (0.985 V at slow_cold) and pin_60uw held,
but at tt and 150 mV the output settled just above the rising threshold:
pg rose at 0.7785 V, the pin's charge pulled the output to 0.7654 V and pg
gave two edges, so pg_clean_150mv, pg_rises_150mv and pg_one_edge_150mv
failed at tt. Not adopted: the row is missed by 1.9 points and project rows
fail.
