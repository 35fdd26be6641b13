Crossings
=========

The three locked corners pair slow silicon with the cold end and the lowest
input, and fast silicon with the hot end and the highest input. We ran each
block's shortest bench once, outside CI, at seven crossings that the
specification's ranges also allow. Every figure below comes from the
schematic netlists with the estimated wire loads of that time (the ring and
clamp of this release, before the core was drawn), in runs of
``signoff sim signoff/record/crossings.toml BENCH``. The cases that needed a
mend or stay close to a limit are kept as rows in signoff/crossings.toml,
which CI runs on the extracted core.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature
     - resistors and capacitors
   * - ss_hot
     - ss
     - 70 C
     - typical
   * - ff_cold
     - ff
     - 0 C
     - typical
   * - ff_hot_150mv
     - ff
     - 70 C
     - typical
   * - ss_cold_low_rc
     - ss
     - 0 C
     - low
   * - ff_hot_high_rc
     - ff
     - 70 C
     - high
   * - sf_cold
     - sf
     - 0 C
     - typical
   * - fs_hot
     - fs
     - 70 C
     - typical

The RC crossings were first run at 27 C (ss_low_rc and ff_high_rc in the
tables). They were run again at the temperature of the corner they flip,
which is where the first cut failed.

Start-up
--------

``signoff sim signoff/record/crossings.toml startup``: generator step, 1 uA
and 5 pF on vout, 20 us. The output is the mean over the last 1 us, the phase
is taken between g1 and g2.

.. list-table::
   :header-rows: 1

   * - crossing
     - vout at 150 / 200 / 250 mV (V)
     - time to 0.9 V at 200 mV (us)
     - phase g1 to g2 (degrees)
     - input power at 200 mV (uW)
   * - ss_hot
     - 0.812 / 1.383 / 1.446
     - 3.26
     - 181.0 to 181.5
     - 56.8
   * - ff_cold
     - 0.809 / 1.533 / 1.588
     - 2.25
     - 181.9 to 183.2
     - 58.5
   * - ff_hot_150mv
     - 0.840 / 1.450 / 1.515
     - 2.67
     - 180.6 to 183.0
     - 76.9
   * - ss_low_rc (27 C)
     - 0.631 / 1.403 / 1.468
     - 3.24
     - 180.4 to 182.4
     - 48.9
   * - ss_cold_low_rc
     - 0.496 / 1.401 / 1.481
     - 3.41
     - 180.4 to 183.2
     - 45.2
   * - ff_high_rc (27 C)
     - 0.868 / 1.507 / 1.564
     - 2.41
     - 181.4 to 183.2
     - 65.5
   * - ff_hot_high_rc
     - 0.823 / 1.451 / 1.516
     - 2.70
     - 181.7 to 183.4
     - 78.0
   * - sf_cold
     - 0.981 / 1.619 / 1.675
     - 2.13
     - 182.2 to 183.5
     - 64.9
   * - fs_hot
     - 0.534 / 1.285 / 1.349
     - 3.52
     - 181.2 to 182.2
     - 51.6

With the series-loss tank (``tank_series = 1``) the ring stayed in antiphase
at both RC crossings: 181.1 to 189.6 degrees at ff_hot_high_rc and 181.9 to
183.8 degrees at ss_cold_low_rc. There the output from 150 mV was 0.732 V and
0.444 V, and the time to 0.9 V at 200 mV 3.81 us and 3.74 us. Input power is
only specified at tt, so the figures above 60 uW are recorded, not judged.

Every crossing keeps the wanted mode at every input, reaches 1.0 V from
200 mV, and starts from 150 mV with at least 0.49 V out. The lowest output
from 150 mV is at ss_cold_low_rc (0.496 V, against 0.45 V).

Output ceiling
--------------

``signoff sim signoff/record/crossings.toml noload``: 250 mV, no load, 30 us.

.. list-table::
   :header-rows: 1

   * - crossing
     - highest vout (V)
   * - ss_hot
     - 1.491
   * - ff_cold
     - 1.639
   * - ff_hot_150mv
     - 1.566
   * - ss_low_rc (27 C)
     - 1.513
   * - ss_cold_low_rc
     - 1.527
   * - ff_high_rc (27 C)
     - 1.616
   * - ff_hot_high_rc
     - 1.568
   * - sf_cold
     - 1.728
   * - fs_hot
     - 1.394

sf_cold gives the highest output of all corners and crossings. The kit's sf
parameters lower every nmos threshold (the natives' by 43 mV) and raise the
pfet's magnitude by 37 mV, so the clamp's pfet diode drops more at a larger
native current, the tap sits low, and the knee moves up by about 0.17 V from
tt. It stays under 1.8 V and is kept as the row vmax_highest in
signoff/crossings.toml.

Note that the kit's fs and sf parameter sets move the two device types the
other way round from what their names suggest here: fs raises the nmos
thresholds (slow nmos) and lowers the pfet's magnitude (fast pfet), and sf
does the opposite (parameters_fet_fs.spice and parameters_fet_sf.spice under
libs.tech/combined/continuous). The crossings are named after the kit's
corner files.

Blocks
------

Pump, ``signoff sim signoff/record/crossings.toml pump`` (0.4 V sine gates,
1.17 uA): the smallest middle step is 0.258 V at ss_cold_low_rc and 0.275 V
at ss_low_rc, and 0.303 to 0.373 V elsewhere, against 0.2 V.

Ring, ``signoff sim signoff/record/crossings.toml esro`` (every gate and
drain held at the input): the standing current of one stage spans 52.8 uA
(ss_cold_low_rc, 150 mV) to 364.4 uA (sf_cold, 250 mV).

Clamp, ``signoff sim signoff/record/crossings.toml clamp`` and ``clampramp``:

.. list-table::
   :header-rows: 1

   * - crossing
     - current at 1.0 V (nA)
     - onset on the rippled ramp (V)
     - current at 1.2 V on the ramp (nA)
   * - ss_hot
     - 4.9
     - 1.351
     - 22.3
   * - ff_cold
     - 14.1
     - 1.493
     - 15.7
   * - ff_hot_150mv
     - 57.4
     - 1.401
     - 69.3
   * - ss_low_rc (27 C)
     - 1.2
     - 1.386
     - 5.5
   * - ss_cold_low_rc
     - 0.4
     - 1.408
     - 2.4
   * - ff_hot_high_rc
     - 57.4
     - 1.401
     - 69.3
   * - sf_cold
     - 16.6
     - 1.576
     - 32.1
   * - fs_hot
     - 5.4
     - 1.258
     - 161.1

At fs_hot the clamp's onset falls to 1.258 V, under the 1.3 V the corners
meet, and it sinks 161 nA at 1.2 V. There the pfet diode is fast and the
natives slow, so the diode drops less at a smaller current and the tap sits
high. The knee holds within 30 mV over tt, ss and ff, where the pfet and the
natives move together, but not against a skew of the two device types. A clamp made of one pfet diode over an nmos diode mirrored into
the shunt tracks the skew, but its current rose too slowly above the knee
(30 uA only at 1.86 to 2.20 V in a DC sweep of the clamp alone), so it was not
taken. A regular nmos with its gate on vss beside the natives (W = 4.2 to
20 um, L = 0.15 um) left the DC onset at fs, 70 C at 1.267 V, because its off
current is far below the natives' current there. An nmos diode (nfet_01v8,
W = 0.42 um, L = 4 um, body on vss) in place of the pfet moves with the
natives and the shunt, and held the 1 uA onset on the rippled ramp within
45 mV over tt, ss, ff, fs and sf, but at 1.22 to 1.27 V, under the 1.3 V of
the row at every corner. A shorter or narrower shunt raised it by at most
about 50 mV and made it softer above the knee, and a 5 V nmos diode skewed
the other way (1.23 V at ff, 1.39 V at fs). These three mends were run on the
clamp alone, with the DC sweep and the rippled ramp of the clamp benches,
outside CI. The whole converter still works there: from 200 mV the output settles at 1.285 V with the clamp sinking part of the pump's surplus. The
case is kept as the row clamp_onset_skew in signoff/crossings.toml and stays
listed in signoff/pending.

Power-good
----------

``signoff sim signoff/record/crossings.toml pg``: reference and pgcomp on
the static window of the pg bench (0.0005 V/us, vout driven through
1 kohm), nominal, run on the tree of ee5e4a0. "rise" is where the pin
crosses half of vout, "decision" where the comparator turns.

.. list-table::
   :header-rows: 1

   * - crossing
     - rise (V)
     - decision (V)
     - fall (V)
     - hysteresis (V)
     - reference error at ready (%)
   * - ss_hot
     - 0.892
     - 0.890
     - 0.802
     - 0.089
     - 0.18
   * - ff_cold
     - 0.871
     - 0.852
     - 0.768
     - 0.102
     - 0.28
   * - ff_hot_150mv
     - 0.860
     - 0.858
     - 0.773
     - 0.087
     - 0.31
   * - ss_cold_low_rc
     - 0.897
     - 0.874
     - 0.787
     - 0.109
     - 0.09
   * - ff_hot_high_rc
     - 0.860
     - 0.858
     - 0.773
     - 0.087
     - 0.35
   * - sf_cold
     - 0.914
     - 0.879
     - 0.790
     - 0.125
     - 1.34
   * - fs_hot
     - 0.861
     - 0.859
     - 0.775
     - 0.086
     - 0.10

Every crossing keeps the rising threshold inside 0.80 to 0.95 V with at
least 86 mV of hysteresis. At 0 C the pad pull-up switch passes little
current near 0.9 V of output, so the pin reaches half of vout 18 to 35 mV
of output after the decision (ff_cold, ss_cold_low_rc, sf_cold). sf_cold
gives the highest rise and fs_hot the lowest, and both are rows of
signoff/crossings.toml. ss at 70 C with high R and C is held there over 30
mismatch samples (row pg_rise_ss_hot_mm: 0.855 to 0.922 V, signoff sim on
the tree of ee5e4a0).

With mismatch at fs_hot, ready never rises in 13 of 30 samples, so pg
stays low across the whole window (``signoff sim signoff/crossings.toml pg
--corner fs_hot --samples 30`` on the tree of ee5e4a0, listed in
signoff/pending as ready_fs_hot_mm). In those samples noroom stays at 0.6
to 0.7 V with room about 20 mV under vdd, which points to the leakage of
MPN, a fast PMOS at 70 C, outrunning MNN's one bias unit, a slow NMOS; the
two currents were not measured. No row runs fs, 70 C with mismatch, and no
change has been tried.
