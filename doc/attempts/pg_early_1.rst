pg_early, attempt 1: wider hysteresis
=====================================

Row pg_early (signoff/copstart.toml): power-good high for 0 us while the
output is below 0.80 V in the start-up transient.

Change: the hysteresis taps moved from 8 and 9 of 25 (97 mV) to 16 and 19
of 49 (about 150 mV), so that charging the pg pin cannot pull the output
back across the falling threshold.

Run: startup at 150 mV, 60 us, at the three corners, extracted core
(``signoff run signoff/copstart.toml``).

Result: pg gives one edge at 150 mV at every corner (row pg_one_edge_150mv
met), but the droop that charging the 6 pF pin causes still takes the
output below 0.80 V while pg is high, 1.68 us at tt and 5.36 us at
fast_hot. The wider hysteresis was kept for the single edge, and pg_early
stays unmet (doc/design_notes.rst, "Charging the pin droops the output
below 0.80 V at 150 mV").
