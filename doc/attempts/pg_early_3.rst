pg_early, attempt 3: stronger pull-up
=====================================

Row pg_early (signoff/copstart.toml): power-good high for 0 us while the
output is below 0.80 V in the start-up transient.

Change: the pg pull-up resistor lowered from 0.85 Mohm to 0.5 Mohm, to
charge the pin before the output sags.

Run: scratch copies of the startup bench at 150 mV on the same netlists,
at tt and fast_hot.

Result: pg was high below 0.80 V for 4.8 us with two edges at tt, and for
6.7 us at fast_hot, worse than with 0.85 Mohm. Rejected
(doc/design_notes.rst).
