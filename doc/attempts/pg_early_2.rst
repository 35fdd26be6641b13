pg_early, attempt 2: weaker pull-up
===================================

Row pg_early (signoff/copstart.toml): power-good high for 0 us while the
output is below 0.80 V in the start-up transient.

Change: the pg pull-up resistor raised from 0.85 Mohm to 1.7 and to
2.5 Mohm, so that the pin charges below the pump's spare current.

Run: scratch copies of the startup bench at 150 and 200 mV on the same
netlists, at tt, fast_hot and slow_cold.

Result: with 1.7 Mohm pg was high below 0.80 V for 10.2 us at tt and 0 us
at fast_hot, with 2.5 Mohm 4.7 us and 0 us. pg at the end of the 200 mV
start-up at slow_cold fell to 0.72 V and 0.54 V, under the 0.9 V of the
locked row main_pg. Rejected (doc/design_notes.rst).
