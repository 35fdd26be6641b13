Design review
=============

The plan was reviewed before any design work, by reading and hand
calculation against the thesis equations and the kit's model cards, again
for the three S cases, and once more after the first cut (the C cases,
found in runs of the first cut at its corners and at six crossings). Each
finding has a test or run that covers it. Results are from ``make test``
(``signoff run`` on signoff/copstart.toml, signoff/core.toml and
signoff/crossings.toml) with esro, pump and clamp extracted from their
layouts and the reference and pgcomp as schematics, unless the entry names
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
       sine gates and 1.17 uA): 0.281 V at slow_cold (0.281 to 0.357 V),
       met, extracted. startup, row vout_1ua: 1.388 V at slow_cold (1.388
       to 1.451 V), met. The p-well ties are checked by LVS of the pump.
       The slip itself is planted as the fault pump_pwell_source (every
       well strapped to its cathode in layout/pump.tcl): the model bench
       fits n = 1.37 to 1.41 to the drawn diode, and row diode_ideality
       (1.0 to 1.2) catches it.
   * - R2
     - ESRO at L = 0.5 um, where nfet_03v3_nvt has Vth near -0.19 V and
       four stages take 200 uW before they oscillate.
     - blocks pin_60uw, pce_5pct
     - L = 0.9 um with 2 um fingers. W was sized from the rise time at
       slow_cold instead of the 30 uA allocation, which gave too little
       swing (see the design notes).
     - startup at tt, row pin_60uw: 57.25 uW, met (4.6 % margin, see
       C9). esro bench in signoff/core.toml, row esro_standing: a drawn
       stage stands at 168.0 uA at tt with its gate and drain held at the
       input, met against 190 uA (the schematic's 172 uA plus 10 %).
   * - R3
     - Mode selection of the even ring: quadrature and an in-phase mode
       near 100 MHz compete with the antiphase mode.
     - blocks vout_1ua at tt and fast_hot
     - Saturated devices, resistors d1-d3 and d2-d4, a capacitor-coupled
       star with one resistor to vss (case S1), and an inductor model whose
       Q peaks at 8 at the wanted frequency.
     - startup at every corner, row antiphase: 182.0 to 183.7 degrees at
       150, 200 and 250 mV, met. The start-up crossing at ff, 70 C and
       150 mV: 180.6 to 183.0 degrees (doc/crossings.rst, schematic).
       See also C1 and C2.
   * - R4
     - Five LVT diodes give only 0.2 to 0.7 V at slow_cold and 1.17 uA.
     - blocks vout_1ua, rise_4us, main_pg at slow_cold
     - Nine diodes and eight capacitors, two per gate in turn.
     - startup at slow_cold, rows vout_1ua and start_150mv:
       1.388 V at 200 mV and 0.659 V at 150 mV, met.
   * - R5
     - The common-mode input step leaves the antiphase mode to grow from
       round-off, and 1 pF pump capacitors are slow, so 0.9 V takes more
       than 4.2 us.
     - blocks rise_4us
     - Equal kick capacitors from vin to g1 and g3, and 1.82 pF pump
       capacitors. The kick is smaller than planned (about 1 mV) but the
       antiphase mode grows to 90 % in 0.3 to 0.6 us.
     - startup at every corner, row rise_4us: 3.554 us at slow_cold
       (2.48 to 3.55 us), met.
   * - R6
     - Power-good decides in about 0.7 us while vout passes the threshold
       at 0.5 to 2.5 V/us and the reference takes 2 to 3 us to settle, so
       pg can rise at 0.6 V.
     - pg rises early in the product while the rows pass
     - Thresholds are DC figures on a 0.01 V/us ramp. pg is held low until
       the reference reports ready. The start-up transient checks when pg
       rises.
     - pg bench, rows pg_rise and pg_hyst (30 mismatch samples at every
       corner): 0.818 to 0.904 V and 0.130 to 0.278 V, met. startup at
       every corner, rows pg_start and ref_start: 1.317 V at fast_hot
       (1.317 to 1.364 V) and 1.549 % at fast_hot (1.347 to 1.549 %), met.
       See C3 to C5.
   * - R7
     - Unloaded, the pump reaches 2.7 to 4.5 V at 250 mV, and a diode-stack
       clamp cannot both leak 20 nA at 1.0 V and hold 1.8 V.
     - overstress of the thin-oxide devices on vout
     - A shunt NMOS gated from a tap two PMOS thresholds below vout.
     - noload at every corner, row vmax_1v8: 1.568 V at tt (1.532 to
       1.568 V), met. clamp bench, rows clamp_leak and clamp_leak_cold:
       57.5 nA at fast_hot and 0.39 nA at slow_cold, met. The clamp was
       redesigned for C6; see C6 and C7.
   * - R8
     - Start-up runs of 5 to 10 minutes, 90 pg runs and faults at every
       corner take CI over its 30 minute aim.
     - CI misses its aim
     - Budgets of 2 minutes a start-up run and 20 s a pg run. Faults aim
       at the pg bench.
     - One start-up run of 20 us with the extracted core takes 31 s on one
       thread at tt and 200 mV, and the 60 us run at 150 mV 95 s (the
       sign-off decks, rerun alone with ngspice). One pg run takes about
       2 s. CI wall time is printed by .ci/run: see the last
       line of each CI log.
   * - S1
     - The drain star meant to damp only the in-phase mode loads the
       antiphase and quadrature modes too, because the star sits at AC
       ground there (about 67 uS at each drain and 7 uW).
     - eats the start-up margin at slow_cold and 150 mV
     - Four equal 0.1 pF capacitors from the drains to the star and one
       resistor from the star to vss, so only the in-phase mode drives
       current through the resistor.
     - startup at every corner, rows antiphase and start_150mv:
       as for R3, and start_150mv 0.659 V at slow_cold, met.
   * - S2
     - Every start-up bench steps vin and kicks the wanted mode, so a ring
       that starts in quadrature on a slowly warming generator is never
       seen.
     - a wrong-mode start would cost a third of the pump gain unseen
     - No design change was needed. A bench holds vin at 100 mV with the
       gates seeded in quadrature or in phase, then raises it to vdd over
       4 us, slowly enough that the kick capacitors add nothing. The seed
       is given before the ring runs, so it covers a start on a slow
       input, not a return from quadrature.
     - modestart at every corner, 150, 200 and 250 mV, both seeds, row
       antiphase_slow_start: 180.7 to 183.9 degrees over 18 runs, met.
   * - S3
     - pg drives a pin with no load in the benches. Charging 5 pF of pad
       and receiver from the 5 pF on vout can pull vout below the falling
       threshold, so pg can chatter.
     - power-good can chatter in the product while the rows pass
     - pg is loaded with 1 pF of pad and 5 pF of receiver in both benches.
       Its pull-up is a switch and a 0.85 Mohm poly resistor, and the
       hysteresis (130 to 280 mV) exceeds the droop that charging the pin
       causes, so pg gives one edge.
     - startup at every corner, row pg_one_edge, and pg bench, row
       pg_ramp_one_edge (exactly one rising edge): one edge at every corner in both benches, met.
   * - C1
     - The ring leaves the wanted mode inside the input range: 265
       degrees at 33 MHz at fast_hot and 250 mV, and 268 degrees at ff,
       70 C with high R and C at 200 mV.
     - vout_1ua, pin_60uw and the pump gain depend on the mode
     - The quadrature resistors d1-d3 and d2-d4 were cut from 10 kohm to
       about 2 kohm. They carry no current in the wanted mode.
     - startup, row antiphase at 150, 200 and 250 mV at every corner:
       182.0 to 183.7 degrees. modestart, row antiphase_slow_start (both seeds, three
       inputs): 180.7 to 183.9 degrees. signoff/crossings.toml, row antiphase_high_rc at
       ff_hot_high_rc: 180.8 to 186.6 degrees. All met, extracted core.
   * - C2
     - The inductor model's Q peaks at the wanted frequency and falls at
       the quadrature frequency, where a real part's Q rises.
     - the mode rows are judged with a tank that favours them
     - spice/tank.spice takes series=1 for a tank with series loss only
       (Q = 8 at 20 MHz, 13 at 33 MHz). The datasheet will state the
       parts' Q limit near the quadrature frequency.
     - rows antiphase_series_tank and antiphase_slow_start_series_tank
       at fast_hot: 182.2 to 185.7 and 181.3 to 185.8 degrees. antiphase_high_rc with both tanks at
       ff_hot_high_rc. All met, extracted core.
   * - C3
     - Power-good at the lowest input: at tt and 150 mV pg rises twice and
       falls twice in 60 us, and at fs, 70 C it is high with the output at
       0.53 to 0.72 V because ready releases a comparator with no
       headroom.
     - breaks the power-good row inside the input range
     - A replica of the comparator's tail and input holds pg low until the
       output can drive the comparator. The hysteresis (about 150 mV
       nominal) exceeds the droop of charging the pin. A switch of L = 2 um
       stops the pull-up leaking at fs, 70 C.
     - startup at 150 mV, 60 us, every corner: row pg_one_edge_150mv, 0 or
       1 edge, met. pg bench case weak = 1 (vout settling above the
       threshold behind 200 kohm with 1 uA), row pg_weak_one_edge: one edge
       at every corner, met. Row pg_early (pg high with the output under
       0.80 V): 1.68 us at tt and 5.36 us at fast_hot at 150 mV, unmet and
       listed; charging the 6 pF pin droops the 5 pF output below 0.80 V
       there (doc/design_notes.rst).
   * - C4
     - ready is a level trip and a delay. At slow_cold the reference
       overshoots by 15 %, and ref_start passed only because the slow
       comparator decided late.
     - ref_start fails once C5 is fixed
     - ready needs vref within about 5 % below its settled value, a supply
       high enough for the stacks, and then a delay that scales with the
       reference current. vref_err_pct is read when the comparator's
       driver input pgb falls, not when the pin crosses half the output.
     - startup, row ref_start: 1.549 % at fast_hot, met. pg bench, row
       ready_settled (30 samples at every corner): 0.027 to 0.51 %, met.
       No self-biased source or analog loop was added (the bias is a
       resistor into a diode), so no start-up or stability bench applies.
   * - C5
     - The comparator's tail follows the native zero-VGS current, which
       spans 20 times over the corners, so its delay sets the thresholds
       and at slow_cold pg never falls on the ramp.
     - pg_rise and pg_hyst fail at slow_cold
     - The comparator bias comes from a 5.9 Mohm poly string into a diode,
       which varies about 1.5 times over the corners.
     - pg bench, rows pg_rise and pg_hyst (30 samples at every corner):
       0.818 to 0.904 V and 0.130 to 0.278 V, met. The delay is still 1.2
       us (fast_hot) to 2.6 us (slow_cold), over the 1 us aimed for, and
       on the ramp ten times slower the rising threshold reads 25 to 48 mV
       lower (0.818 to 0.834 V, nominal, ``signoff sim
       signoff/copstart.toml pg --corner C --at slow=1 --samples 0``), so
       the thresholds are not static. Both are written in
       doc/design_notes.rst. At the fs, 70 C crossing pg rises at 0.708 V
       (row pg_rise_skew in signoff/crossings.toml, unmet and listed).
   * - C6
     - The clamp's tap is lifted by the output's fast rise and ripple and
       keeps the lift, so the clamp sinks 2 uA at 1.17 V at tt.
     - extraction would take the margin of vout_1ua at fast_hot
     - A new clamp: one pfet diode over five native devices at zero VGS,
       whose drift current pulls the tap back to its DC level, and a 1 um
       shunt. Its knee sits at 1.40 to 1.43 V over the corners.
     - clampramp bench (rippled ramp), rows clamp_onset and clamp_ripple:
       1.403 V and 69.6 nA at fast_hot, met. startup, row vout_1ua:
       1.388 V at slow_cold (1.388 to 1.451 V), met. The clamp's current
       cannot be probed in the start-up transient of the extracted core,
       so no row reads it there. At the fs, 70 C crossing the onset is
       1.260 V (row clamp_onset_skew, unmet and listed).
   * - C7
     - vmax_1v8 was held only at fast_hot, where the clamp is strongest.
     - hides overstress of the thin-oxide devices on vout
     - vmax_1v8 is held at every corner, and at the crossing with the
       highest output.
     - noload, row vmax_1v8: 1.568 V at tt (1.532 to 1.568 V), met.
       signoff/crossings.toml, row vmax_highest at sf, 0 C (the highest of
       the seven crossings): 1.730 V, met.
   * - C8
     - The real-number model has no clamp and no reference or comparator
       load.
     - model_8pct fails at tt and fast_hot
     - The model carries the clamp's DC curve and the reference and
       comparator supply current as tables, taken from DC sweeps at each
       corner. Isat and n are fitted from the DC sweep of the drawn pump
       diode alone.
     - model bench, row model_8pct: 0.478 % at tt, 1.905 % at slow_cold,
       1.021 % at fast_hot, met. tests/fit.test (synthetic diodes recovered,
       swapped sign and axis, missing and garbled raw files refused) and
       make model-test. Fault pump_pwell_source caught by row
       diode_ideality.
   * - C9
     - Input power has 1.5 % margin at tt on the schematic.
     - pin_60uw after extraction
     - The relaxed clamp lowered the input power. The ring was not made
       narrower, because rise_4us at slow_cold binds the device width.
     - startup at tt, row pin_60uw: 57.25 uW, met with 4.6 % margin, not
       the 10 % aimed for. The trade of width against rise time is in
       doc/design_notes.rst, "Input power stays above 54 uW at tt".

One further case was found by the self-resonance sweep made for the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - D1
     - The tank has no self-capacitance, while discrete 9 and 18 uH parts
       carry some. Across L2 it couples each drain straight to the next
       gate and lowers the gate amplitude.
     - start_150mv and rise_4us at slow_cold lose their margin with real
       parts
     - None in this release. The ring is sized for rise_4us at slow_cold,
       and a wider ring would cost pin_60uw, which has 4.6 % margin. The
       datasheet asked for a self-resonance of 250 MHz or more, which E3
       withdrew.
     - The first make record-srf, a self-resonance sweep since replaced by
       the self-capacitance sweep of E3 (startup, extracted core):
       at 100 MHz 0.309 V from 150 mV and 5.44 us to 0.9 V at slow_cold,
       both missed; at 250 MHz 0.605 V and 3.764 us, both met.

The drawn core and the model were reviewed once more (E1 to E7). The
figures below are from scratch runs of ``signoff sim`` on a copy of the
configurations with the new reference and pgcomp (schematic), nominal
unless stated; the CI run of this design had not been made when this was
written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - E1
     - The divider's own capacitance and a lumped speed-up capacitor made
       the tap lead after a step or a fast ramp.
     - pg decides under 0.80 V at fs, 70 C
     - Speed-up capacitor removed, units half as long (RC about 9 us), so
       the taps only lag (doc/design_notes.rst).
     - pg bench, rows pg_decide_step and pg_decide_ramp (every corner) and
       pg_decide_skew (fs, 70 C and sf, 0 C): every decision at 0.867 V or
       more on the step and on ramps of 0.01, 0.05 and 0.3 V/us.
   * - E2
     - Thresholds read on a ramp that was not static.
     - pg_rise met only through delay
     - Read at 0.001 V/us. Taps 20 and 24 of 49 put the static rising
       thresholds at tt, ss, ff, fs and sf between 0.841 and 0.874 V,
       centred 18 mV low because the 49-unit string has no finer step.
     - pg bench at 0.001 and 0.0005 V/us: every nominal threshold moved by
       4.1 mV or less (32 um2 pair). 30 samples a corner at 0.002 V/us with
       the 32 um2 pair: 0.844 to 0.911 V. The samples of the final 16 um2
       pair were not run. make record-pg records both rates.
   * - E4
     - The reference cell held the comparator's bias string.
     - the specification's block list
     - The string, its diode and the bias sink moved into pgcomp, biasn
       reaches the reference through a port, the ready delay capacitor is
       a PMOS. The reference's LVS netlist holds no resistor.
     - make netlist (build/lvs/reference.spice), row ready_headroom at
       every corner and ready_headroom_fs_hot: ready released 0.002 V or
       more above the comparator's headroom level in the scratch runs.
   * - E5
     - pg_early was out of reach without analysis.
     - a row standing without its cause
     - The out_of_reach mark is removed. At 150 mV the 60 us start-up now
       ends before pg rises, so the row reads 0 us and shows nothing.
     - Not done: the charge balance and the long start-up at 150 mV with
       the output capacitance for a clean pg.
   * - E7
     - vref moved by the whole window at the skewed corners.
     - pg_rise outside the window at fs and sf
     - Short narrow LVT diode strings on short native stacks (vref 0.356
       V), a wider input pair for the headroom it needs; pg_rise_skew split
       into pg_rise_fs_hot and pg_rise_sf_cold.
     - Reference alone (DC): -1.62 % at fs, 70 C and +1.45 % at sf, 0 C.
       pg bench: rising threshold 0.841 V at fs, 70 C and 0.874 V at sf,
       0 C.
   * - E3
     - The self-resonance sweep stopped at 100 MHz, above every real 9 and
       18 uH part, and gave L2 half of L1's capacitance.
     - the converter with the parts that a board will carry
     - The tank takes each part's self-capacitance (cs1, cs2). make
       record-srf sweeps 0 to 3 pF on both parts; the datasheet states
       what holds and the design notes the change that would hold the
       rows (an amplitude limit with a wider ring, not built).
     - make record-srf (startup at 150 and 200 mV, noload at 250 mV, tt,
       slow_cold, fast_hot and sf, 0 C, record/vout_vs_cself.csv): every
       row holds only at 0 pF. rise_4us misses at slow_cold from 0.1 to
       0.5 pF (4.09 to 6.32 us), start_150mv at 0.2 pF (0.297 V), main_pg
       at 0.2 and 0.5 pF, and pin_60uw at tt from 0.5 pF (72.0 to
       93.0 uW). The highest unloaded output is 1.768 V (sf, 0 C, 2 pF).
   * - E6
     - The stretch rows had no analysis or attempts.
     - the specification's stretch rows
     - Analysis with the model's Dickson equation and a power split of the
       start-up (doc/design_notes.rst, "Stretch rows"); three attempts at
       each row, none adopted, as each broke locked rows and missed its
       own.
     - make record-stretch (record/stretch_model.csv): 0.256 V of gate
       amplitude needed at 100 mV against the ring's 0.219 V. make
       record-power (record/power_split.csv): tank and ring 42.3 of
       57.0 uW at tt and 200 mV. Attempts doc/attempts/start_100mv_1.rst to
       _3.rst and pce_5pct_1.rst to _3.rst, each a start-up sweep at tt,
       slow_cold and fast_hot and 100, 150 and 200 mV on the extracted
       core: best 0.0177 V from 100 mV (against 0.0116 V) and best 4.23 %
       at 200 mV (against 2.57 %). Both rows stay in signoff/pending.

The reviewers also checked and found sound the 5 ohm source drop, the tank
loss per stage, the antiphase start-up margin at slow_cold and 150 mV, the
pump output time constant and the ESD diodes on the gate pads. These were
not rerun here.

The power-good redesign was reviewed once more on a clean clone (G1 to
G8). The fixes below change the reference (a fifth of its current, a ready
from a settle, a slope and a supply detector, timed from the resistor bias)
and pgcomp (a res_xhigh_po divider and bias, an LVT NMOS input pair with its
body on the substrate, a brown-out pull-down fired by the rail). Figures
are from the runs named, on the merged netlists, nominal unless samples are
given. The sign-off figures of every row are in README.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - G1
     - main_pg failed at slow_cold and 200 mV (pg 0.762 V at 20 us): the
       PMOS input pair coupled the output's slope into vref (0.07 V per
       V/us), and ready waited on a native-timed delay.
     - a locked row missed
     - LVT NMOS input pair with its body on the substrate and vref on the
       mirror's diode side; a settle detector whose node is clamped, so
       ready comes at 11.3 us at slow_cold.
     - startup at 200 mV, rows main_pg, pg_one_edge and ref_start at every
       corner, main_pg_mm and ref_start_mm with 8 samples at slow_cold.
       Scratch runs: pg_v 1.329, 1.055 and 1.370 V, vref error 0.301,
       1.409 and 0.609 % at tt, slow_cold and fast_hot. vin_ref still
       moves by -1.8 to +1.2 % on a 0 to 1.4 V ramp of 0.3 V/us (design
       notes, not fixed to the 0.5 % aimed for).
   * - G2
     - The supervisor drew 0.37 to 1.03 uA at 1.0 V against 150 nA.
     - efficiency and the weak-supply case
     - Reference at a fifth of its current (twelve natives in stack A);
       divider of 48 res_xhigh_po units (30 Mohm) and a res_xhigh_po bias
       of about 6 nA a copy.
     - supply bench, rows supply_current (tt, slow_cold, at most 150 nA),
       supply_current_fast (fast_hot, 300 nA) and supply_current_skew (fs,
       70 C and sf, 0 C, 300 nA): 106.6, 74.9 and 225.5 nA at tt,
       slow_cold and fast_hot. pg_weak_one_edge at every corner.
   * - G3
     - CI took 2032 s.
     - every landing waits
     - Static thresholds on a ramp across the window only from a settled
       start (pg bench static = 1, half the run time); a DC sweep each way
       jumped between the branches and was rejected. The hysteresis fault
       aims at pg_hyst_skew, a nominal row at two crossings. The ring
       mismatch rows, the series-tank phase at 150 mV and the 100 mV start
       read 20 us. The pump diode's fit runs as its own short bench
       (diode), so its fault no longer reruns the model bench's converter
       transients (222 s in the CI run of c9b3e16).
     - .ci/run prints its wall time: 1395 s on a clean clone of deba630
       (copstart spec 1184 s, its faults 3 s, crossings spec 126 s) and
       1498 s at bf78b3e, against 1798 s at c9b3e16; 1626 s at e37e8f7
       and 1748 s at 1bacf30 (copstart spec 1403 and 1483 s, crossings
       spec 140 and 178 s), the tank now with zero self-capacitance
       parameters, with the figures of deba630 and no bench or run added;
       the cause of the rise was not measured. 1908 s at dd53c19
       (copstart spec 1564 s, crossings spec 227 s), with the pg window
       widened to 1.0 V and 31 pg runs added at ss, 70 C, is 108 s over the
       30 minute aim, and its 14,020 s of CPU (user plus system, timed
       around .ci/run) are over the 10,000 s that the plan now budgets.
       The same tree with documents only changed ran in 1723 s and
       12,737 s of CPU at c68e11a (design review F2, listed in
       signoff/pending).
       make sim now runs beside
       the tests once the netlists and layouts are built. res_xhigh_po's
       behavioural model doubles every die-level run (design notes).
   * - G4
     - pg_early read 0 us because pg never rose in its runs.
     - a row that could not fail
     - With the supervisor within budget the output at 150 mV passes the
       threshold at tt and fast_hot, so pg_early is read where pg rises.
     - startup at 150 mV, rows pg_rises_150mv (exactly one edge) and
       pg_clean_150mv (output after the rise 0.80 V or more) at tt and
       fast_hot, pg_early. Below the input range, at 145 mV and tt, pg
       rises once and the output stays above 0.841 V (60 us run, signoff
       sim on the tree of ee5e4a0).
   * - G5
     - ready saw vref from below only, with 1.8 mV of headroom margin.
     - the next mismatch draw breaks it
     - A slope detector holds ready while vdd rises faster than about
       0.1 V/us, the settle detector holds it while vref is low, a supply
       level of about twice vref holds it below 0.69 to 0.80 V, and
       pgcomp's noroom holds it while the comparator's headroom replica
       reports no room, with a 50 fF capacitor that carries room across
       the bias's start (design notes, three changes run).
     - pg bench, rows ready_settled (30 samples a corner), ready_headroom
       (every corner, step and ramps of 0.01, 0.05 and 0.3 V/us) and
       ready_headroom_mm (8 samples at slow_cold), met at 0.0099 V since
       the rising tap moved to 20; over 30 samples three read under zero
       (design notes).
   * - G6
     - The documents lagged the design, and model_8pct compared an output
       still recovering from the pin.
     - an integrator reads figures no run made
     - The model bench runs the converter for 30 us. README tables come
       from the sign-off run they name; the datasheet gives the supply
       current per corner.
     - model bench at slow_cold: 0.60 % (2.63 % at 20 us).
   * - G7
     - pg stayed high on a collapsed rail.
     - the rail is reported good while dead
     - A brown-out path: MPK (gate pgi) charges kill from the pin through a
       native diode once the comparator reports the rail low, MNS holds
       kill low while vout is above one threshold, and MNK takes the pin
       to 0 V. The pad pull-down is LVT.
     - brownout bench, rows brownout_dead (at most 5 us, both events, every
       corner) and brownout_recovered.
   * - G8
     - The 6 pF pin against the 5 pF output, and no row on a dip.
     - pg could fall in normal operation
     - Pull-up of 0.85 Mohm from the charge balance, behind a regular-Vt
       switch that passes a few tenths of a uA near 0.9 V (design notes);
       the falling tap gives 0.77 to 0.79 V, set by the comparator at every
       corner.
     - pg bench dip = 1, rows pg_dip_one_edge and pg_dip_low at every
       corner: one edge and the pin at 1.11 V or more in the dip at
       slow_cold and fast_hot (CI run of c9b3e16). At tt that run had no
       value, because the hold latch powered up set on the dip case's fast
       rise; with the hold gated by the pin, scratch runs of the dip case
       give one edge and the pin at 1.19, 1.21 and 1.11 V at tt, slow_cold
       and fast_hot (design notes).
   * - K1
     - The pg bench's 100 kohm source sagged 45 mV as the pin charged; pg
       rose over 0.95 V under mismatch.
     - breaks pg_rise
     - Window through 1 kohm, rising tap 20, regular-Vt pull-up switch.
     - pg_rise, pg_rise_ss_hot_mm (30 samples), pg_clean_150mv.
