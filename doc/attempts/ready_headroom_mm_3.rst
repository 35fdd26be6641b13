ready_headroom_mm, attempt 3: an inverter on room
=================================================

Row ready_headroom_mm (signoff/copstart.toml): as in attempt 1.

Measured cause: as in attempt 1. Attempts 1 and 2 showed that a PMOS that
compares room with vdd cannot place noroom's level above half of vout at
slow_cold and below room's high level, 20 mV under vdd, at fast_hot.

Change: noroom from an inverter on room, PMOS W 0.84 L 0.5 over NMOS
W 0.42 L 4, whose level follows half of vdd and whose NMOS holds noroom
low once room is high; then the same with a W 0.42 L 20 NMOS, to cut the
current while room crosses.

Run: ``signoff sim`` of the pg bench at tt, slow_cold and fast_hot with 30
samples each, of the supply bench at the three corners and at fs, 70 C
and sf, 0 C, and of the start-up at slow_cold and 200 mV with its 8
samples; the L 20 variant on copies of the CI run's decks.

Result: with the L 4 NMOS every pg row was met, ready_headroom_mm at
+0.0048 V, but the inverter's current while room crosses slowed the
start-up's output at slow_cold: pg at 20 us read 0.9044 V in sample 3
(main_pg_mm, a locked row's mismatch check, 0.9 V at least; 0.9305 V
without the inverter), and the supervisor drew 253 nA at fast_hot against
224 nA. With the L 20 NMOS noroom held the timer for most of the start-up
and pg at 20 us read 0.04 to 0.66 V. Rejected, to keep main_pg's margin;
ready_headroom_mm stays unmet at -0.0005 V.
