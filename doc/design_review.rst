Design review
=============

The plan was reviewed before any design work, by reading and hand
calculation against the thesis equations and the kit's model cards, and
again for the three cases at the end of the table. Each finding has a test
or run that covers it. Results are from ``make test`` (``signoff run
signoff/copstart.toml``) on the schematic netlists unless the entry names
another run. The worst value over the corners that the row covers is given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R1
     - Pump diode p-well tied to its source. In every reverse half cycle
       the drain junction is forward-biased by about 1 V and the stage
       gain collapses.
     - blocks vout_1ua, rise_4us, main_tt, main_pg, start_150mv
     - Each diode sits in its own p-well tied to its anode, in a deep
       n-well on vout.
     - pump bench, row pump_stage (smallest middle-stage step at 0.4 V
       sine gates and 1.17 uA): 0.280 V at slow_cold (0.280 to 0.354 V), met. startup, row vout_1ua:
       1.043 V at fast_hot (1.043 to 1.206 V), met.
   * - R2
     - ESRO at L = 0.5 um, where nfet_03v3_nvt has Vth near -0.19 V and
       four stages take 200 uW before they oscillate.
     - blocks pin_60uw, pce_5pct
     - L = 0.9 um with 2 um fingers. W was sized from the rise time at
       slow_cold instead of the 30 uA allocation, which gave too little
       swing (see the design notes).
     - startup at tt, row pin_60uw: 59.10 uW, met. A stage stands at
       171 uA with its gate and drain held at the input (esro bench,
       ``signoff sim signoff/copstart.toml esro --corner tt``). Settled in
       the start-up run at tt, the input draws 299 uA, about 74 uA a stage.
   * - R3
     - Mode selection of the even ring: quadrature and an in-phase mode
       near 100 MHz compete with the antiphase mode.
     - blocks vout_1ua at tt and fast_hot
     - Saturated devices, resistors d1-d3 and d2-d4, a capacitor-coupled
       star with one resistor to vss (case S1), and an inductor model whose
       Q peaks at 8 at the wanted frequency.
     - startup at every corner, row antiphase: 180.7 to 182.7 degrees, met. The
       start-up crossing at ff, 70 C and 150 mV has not been run yet and is
       listed in signoff/pending.
   * - R4
     - Five LVT diodes give only 0.2 to 0.7 V at slow_cold and 1.17 uA.
     - blocks vout_1ua, rise_4us, main_pg at slow_cold
     - Nine diodes and eight capacitors, two per gate in turn.
     - startup at slow_cold, rows vout_1ua and start_150mv:
       1.206 V at 200 mV and 0.558 V at 150 mV, met.
   * - R5
     - The common-mode input step leaves the antiphase mode to grow from
       round-off, and 1 pF pump capacitors are slow, so 0.9 V takes more
       than 4.2 us.
     - blocks rise_4us
     - Equal kick capacitors from vin to g1 and g3, and 1.82 pF pump
       capacitors. The kick is smaller than planned (about 1 mV) but the
       antiphase mode grows to 90 % in 0.3 to 0.6 us.
     - startup at every corner, row rise_4us: 3.46 us at slow_cold (2.75 to 3.46 us), met.
   * - R6
     - Power-good decides in about 0.7 us while vout passes the threshold
       at 0.5 to 2.5 V/us and the reference takes 2 to 3 us to settle, so
       pg can rise at 0.6 V.
     - pg rises early in the product while the rows pass
     - Thresholds are DC figures on a 0.01 V/us ramp. pg is held low until
       the reference reports ready. The start-up transient checks when pg
       rises.
     - pg bench, rows pg_rise and pg_hyst (30 mismatch samples at tt):
       0.878 to 0.902 V and 0.126 to 0.175 V, met. Rows pg_rise_corners
       and pg_hyst_corners (the same figures, nominal, at every corner):
       0.966 V at slow_cold, where pg does not fall before the ramp ends,
       unmet and listed. startup at every corner, rows pg_start and
       ref_start: 0.943 V at fast_hot (0.943 to 1.146 V) and 1.09 % at
       slow_cold (0.03 to 1.09 %), met.
   * - R7
     - Unloaded, the pump reaches 2.7 to 4.5 V at 250 mV, and a diode-stack
       clamp cannot both leak 20 nA at 1.0 V and hold 1.8 V.
     - overstress of the thin-oxide devices on vout
     - A shunt NMOS gated from a tap two PMOS thresholds below vout.
     - noload at fast_hot, row vmax_1v8: 1.161 V, met. Crossing at ss, 0 C,
       250 mV (``signoff sim signoff/copstart.toml noload --corner
       slow_cold --at vdd=0.25``, ss with high R and C): 1.407 V. clamp
       bench, rows clamp_leak and clamp_leak_cold: 26.5 nA at fast_hot and 0.51 nA at slow_cold, met.
   * - R8
     - Start-up runs of 5 to 10 minutes, 90 pg runs and faults at every
       corner take CI over its 30 minute aim.
     - CI misses its aim
     - Budgets of 2 minutes a start-up run and 20 s a pg run. Faults aim
       at the pg bench.
     - One start-up run takes 11 s (the sign-off deck of startup at tt, rerun alone with ngspice, 20 us of transient) on one thread. CI wall
       time is printed by .ci/run: see the last line of each CI log.
   * - S1
     - The drain star meant to damp only the in-phase mode loads the
       antiphase and quadrature modes too, because the star sits at AC
       ground there (about 67 uS at each drain and 7 uW).
     - eats the start-up margin at slow_cold and 150 mV
     - Four equal 0.1 pF capacitors from the drains to the star and one
       resistor from the star to vss, so only the in-phase mode drives
       current through the resistor.
     - startup at every corner, rows antiphase and start_150mv:
       as for R3, and start_150mv 0.558 V at slow_cold, met.
   * - S2
     - Every start-up bench steps vin and kicks the wanted mode, so a ring
       that starts in quadrature on a slowly warming generator is never
       seen.
     - a wrong-mode start would cost a third of the pump gain unseen
     - No design change was needed. A bench holds vin at 100 mV with the
       gates seeded in quadrature or in phase, then raises it to vdd over
       4 us, slowly enough that the kick capacitors add nothing.
     - modestart at every corner, 150 and 200 mV, both seeds, row
       antiphase_slow_start: 179.8 to 182.9 degrees over 12 runs, met.
   * - S3
     - pg drives a pin with no load in the benches. Charging 5 pF of pad
       and receiver from the 5 pF on vout can pull vout below the falling
       threshold, so pg can chatter.
     - power-good can chatter in the product while the rows pass
     - pg is loaded with 1 pF of pad and 5 pF of receiver in both benches.
       Its pull-up is a long-L PMOS that sources at most about 1.4 uA, so
       vout stays above the falling threshold while pg rises.
     - startup at every corner, row pg_one_edge, and pg bench, row
       pg_ramp_one_edge (exactly one rising edge): one edge at every corner in both benches, met.

The reviewers also checked and found sound the 5 ohm source drop, the tank
loss per stage, the antiphase start-up margin at slow_cold and 150 mV, the
pump output time constant and the ESD diodes on the gate pads. These were
not rerun here.
