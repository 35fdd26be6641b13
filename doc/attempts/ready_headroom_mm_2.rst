ready_headroom_mm, attempt 2: a quarter-unit noroom sink
========================================================

Row ready_headroom_mm (signoff/copstart.toml): as in attempt 1.

Measured cause: as in attempt 1; noroom's level sat under half of vout.

Change: MNN at W 1 L 8, a quarter of a bias unit as MNR3, which lifts the
room level at which noroom falls by about 40 mV with MPN as drawn.

Run: copies of the CI run's pg decks, 8 samples at slow_cold and samples
1 to 3 at fast_hot; then ``signoff sim`` of the pg bench at tt, slow_cold
and fast_hot with 30 samples each; start-up samples 2, 3 and 8 at
slow_cold (copies of the CI run's decks with uic).

Result: +0.0019 V at least at slow_cold, and the start-up unchanged (pg at
20 us 0.9747, 0.9301 and 0.9444 V against 0.9748, 0.9305 and 0.9445 V).
In sample 14 at fast_hot MPN's leakage beat the quarter unit, ready never
rose and pg_rise had no value. Rejected.
