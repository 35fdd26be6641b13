pce_5pct, attempt 3: four times the inductance and narrower ring devices
========================================================================

Row pce_5pct (stretch, signoff/copstart.limits.toml): load power over
input power at least 5 % at 200 mV and 1 uA at tt, start-up bench.

Measured cause: attempt 2 brought the input at tt and 200 mV from 57.0 to
37.9 uW and pce to 3.80 %; the ring devices, which carry the ring's
standing current at the input voltage, took the largest share of the input
before (23.7 of 57.0 uW, record/power_split.csv). A narrower device carries
less of it and puts less capacitance on each node, which raises w L.

Change: as attempt 2 (L1 = 36 uH, L2 = 72 uH, Q peaking at 8 at 10 MHz),
and each ring device W = 24 um (12 fingers) instead of 36 um (18), in
xschem/esro.sch and layout/esro.tcl (device_width, device_fingers).

Run: ``signoff sim signoff/copstart.toml startup --corner
tt,slow_cold,fast_hot --samples 0 --at vdd=0.1,0.15,0.2`` on a branch of
e1b681b with the change, make layout regenerating the ring, the core
extracted, 2026-12-24. DRC and LVS of the narrower ring were not run.

Result: pce 4.23 % at tt and 200 mV (input 33.2 uW, output 1.4045 V),
still 0.77 points short. The locked rows failed: rise_4us read 4.23 us at
tt and 5.95 us at slow_cold (limit 4 us), start_150mv 0.268 V at
slow_cold (limit 0.45 V), and main_pg 0.761 V at slow_cold (pg never rose,
limit 0.9 V). The weaker, slower ring cannot charge the output in time at
slow_cold, which is what the present ring's strength is sized for.
Rejected. With the three attempts, the row is out of reach within the
specification's Q of 8 and its locked start-up rows: the tank and ring
losses that 5 % needs halved are what make the slow_cold start-up meet
4 us.
