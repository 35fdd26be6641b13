ready_headroom_mm, attempt 1: MPN's strength
============================================

Row ready_headroom_mm (signoff/copstart.toml): the output level at which
ready releases, less the level from which the comparator's replica (room)
stays above half of vout, 0 V or more over 8 mismatch samples at
slow_cold on the pg bench's static window (0.0005 V/us).

Measured cause: in the clean-clone CI run of 7f74796 sample 1 read
-0.0005 V. noroom (MPN, W 0.42 L 1, against one bias unit MNN) fell while
room was still under half of vout, and room, slowed by the 50 fF MC4, took
about 2 us more to cross it, while ready's timer ran.

Change: MPN at L 4 and at L 8 (weaker), and at W 1.68 L 0.5 (eight times
stronger), which moves the level of room at which noroom falls.

Run: copies of the CI run's pg decks, ngspice with signoff's start-up
file, 8 samples at slow_cold; then ``signoff sim`` of the pg bench at tt
and fast_hot with 30 samples for the stronger MPN.

Result: weaker, -0.0063 V (L 4) and -0.0092 V (L 8), the wrong way.
Stronger, +0.0070 V at least at slow_cold, but at fast_hot room sits only
20 mV under vdd and the stronger PMOS's leakage beat the bias unit, so
ready never rose and pg never rose in any fast_hot run. Rejected.
