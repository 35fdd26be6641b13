copstart datasheet
==================

copstart is a cold-start boost converter for SKY130. It runs from a
body-worn thermoelectric generator of 150 to 250 mV behind 5 ohm and builds
an unregulated rail of at least 1.0 V at 1 uA, from which a
microcontroller's own converter can take over. A power-good output rises
once the rail is usable.

An enhanced swing ring oscillator (ESRO) of four native NMOS stages runs
from the generator. Each stage has a drain inductor L1 to the input and a
gate inductor L2 to the next stage, so the gates swing well above the
input. The eight inductors are off chip. The gates drive a nine-diode
Dickson pump, which lifts the output. A MOS-only reference and a hysteretic
power-good comparator run from the output, and a shunt clamp holds the
output below the thin-oxide limit.

Block diagram
-------------

::

   generator (0.15 to 0.25 V, 5 ohm)
      |
     vin ---+--- L1 x4 (off chip) ---> d1..d4 ---- esro (4 x nfet_03v3_nvt)
            |                            |
            |                            +-- L2 x4 (off chip), dk to gk+1, d4 to g1
            |                            v
            |                          g1..g4 ---> pump (8 x cap_mim_m3_1)
            |                                         |
            +---------------------------------> 9 x nfet_01v8_lvt diodes ---> vout
                                                                                |
                                          clamp <-------------------------------+
                                          reference (vref, ready; biasn in) <------+
                                          pgcomp (divider, comparator) ---------+---> pg

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - pin
     - type
     - function
   * - vin
     - power in
     - Generator input, and the common node of the four L1 inductors.
   * - vout
     - power out
     - Unregulated output rail. It supplies the reference and pgcomp on
       the die.
   * - pg
     - output
     - Power-good, high (at vout) once the output has crossed the rising
       threshold and the reference has settled.
   * - d1, d2, d3, d4
     - analog
     - Ring drains. L1 from vin, and L2 to the next gate.
   * - g1, g2, g3, g4
     - analog
     - Ring gates and pump drive. L2 from the previous drain (d4 to g1).
   * - vss
     - ground
     - Ground of the generator, the die and the load.

Operating conditions
--------------------

Every figure below holds under these conditions unless its row names
others. They are the conditions of the benches in bench/.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - condition
     - range
     - note
   * - generator open-circuit voltage
     - 0.15 to 0.25 V
     - stepped in 100 ns in the benches
   * - generator source resistance
     - 5 ohm
     -
   * - temperature
     - 0 to 70 C
     - 27 C at tt
   * - load on vout
     - 0 to 1 uA, with 5 pF
     - the load fades out below 0.1 V
   * - load on pg
     - 6 pF
     - 1 pF of pad and 5 pF of receiver
   * - pad and board on d1..d4 and g1..g4
     - 1 pF per pin
     - the parts' own capacitance adds to it
   * - inductors
     - L1 = 9 uH, L2 = 18 uH
     - see "Inductors" below

The corners are those of signoff/copstart.limits.toml: tt (tt, 27 C,
typical R and C), slow_cold (ss, 0 C, high R and C) and fast_hot (ff, 70 C,
low R and C). Each corner is run at every input that a row names.

Electrical characteristics
--------------------------

The sign-off figures of the present design, from the clean-clone CI run at
commit c9b3e16, are the tables under "Results" in README.md. The tables
below were made before the supervisor was brought within its current
budget and have not been regenerated; their power-good rows give the
previous comparator, and the supply current and brown-out figures are in
"Power-good" further down.

The source column says which netlist gave the figure. "extracted core" is
the esro, pump and clamp from their layouts (capacitance only) with the
reference and pgcomp as schematics and the estimated loads of the joining
routes in spice/core.spice. "extracted" is one drawn block alone. The run
column names the bench, the corner and the input. Runs marked "make test"
are the sign-off runs (``signoff run`` on signoff/copstart.toml and
signoff/core.toml, whose figures are also in README.md), and each figure is
the worst over the corners and samples of its row. Runs marked "make
record-vin", "make record-load" or "make record-pg" are the sweeps in
record/.

.. list-table:: Output and input
   :header-rows: 1
   :widths: 24 14 12 14 12 12 22

   * - parameter
     - conditions
     - limit
     - figure
     - corner
     - source
     - run
   * - output from 150 mV
     - 1 uA, mean over the last 1 us of 60 us
     - 0.45 V or more
     - 0.659 V
     - slow_cold
     - extracted core
     - startup, 150 mV (make test)
   * - output at 200 mV
     - 1 uA, mean over the last 1 us of 20 us
     - 1.0 V or more
     - 1.388 V
     - slow_cold
     - extracted core
     - startup, 200 mV (make test)
   * - time to 0.9 V after the input step
     - 200 mV, 1 uA and 5 pF
     - 4 us or less
     - 3.554 us
     - slow_cold
     - extracted core
     - startup, 200 mV (make test)
   * - highest unloaded output
     - 250 mV, no load, 30 us
     - 1.8 V or less
     - 1.568 V
     - tt
     - extracted core
     - noload, 250 mV (make test)
   * - input power
     - 200 mV, 1 uA
     - 60 uW or less at tt
     - 57.25 uW
     - tt
     - extracted core
     - startup, 200 mV (make test)
   * - efficiency (stretch goal, unmet)
     - 200 mV, 1 uA
     - 5 % or more at tt
     - 2.53 %
     - tt
     - extracted core
     - startup, 200 mV (make test)
   * - output from 100 mV (stretch goal, unmet)
     - 1 uA
     - 0.30 V or more at tt
     - 0.012 V
     - tt
     - extracted core
     - startup, 100 mV (make test)
   * - oscillation frequency
     - 100 to 250 mV, 1 uA
     - none
     - 17.70 to 21.80 MHz
     - all three
     - extracted core
     - startup, 21 runs (make record-vin)
   * - phase from g1 to g2
     - 150, 200 and 250 mV
     - 160 to 200 degrees
     - 182.0 to 183.7 degrees
     - all three
     - extracted core
     - startup (make test)
   * - gate amplitude
     - 100 to 250 mV, 1 uA
     - none
     - 0.209 to 0.449 V
     - all three
     - extracted core
     - startup, 21 runs (make record-vin)

.. list-table:: Power-good and reference
   :header-rows: 1
   :widths: 24 14 12 14 12 12 22

   * - parameter
     - conditions
     - limit
     - figure
     - corner
     - source
     - run
   * - rising threshold
     - 0.01 V/us ramp, 30 mismatch samples a corner
     - 0.80 to 0.95 V
     - 0.818 to 0.904 V
     - fast_hot (low end)
     - schematic
     - pg (make test, and make record-pg)
   * - falling threshold
     - as above
     - none
     - 0.607 to 0.739 V
     - slow_cold (low end)
     - schematic
     - pg (make record-pg)
   * - hysteresis
     - as above
     - 50 mV or more
     - 130 to 278 mV
     - fast_hot (low end)
     - schematic
     - pg (make test, and make record-pg)
   * - output when pg first rises
     - start-up at 200 mV
     - 0.80 V or more
     - 1.317 V
     - fast_hot
     - extracted core
     - startup, 200 mV (make test)
   * - pg at the end of the start-up
     - 200 mV, 20 us
     - 0.9 V or more
     - 1.050 V
     - slow_cold
     - extracted core
     - startup, 200 mV (make test)
   * - pg edges in the start-up
     - 200 mV
     - exactly 1
     - 1
     - all three
     - extracted core
     - startup, 200 mV (make test)
   * - pg high while the output is below 0.80 V (unmet, listed in signoff/pending)
     - 150 mV, 60 us
     - 0 us
     - 5.36 us
     - fast_hot
     - extracted core
     - startup, 150 mV (make test)
   * - pg edge, 10 to 90 % of vout
     - 200 to 250 mV, 1 uA, 6 pF
     - none
     - 9.98 to 12.24 us
     - tt, fast_hot
     - extracted core
     - startup (make record-vin)
   * - reference error when the comparator decides
     - start-up at 200 mV
     - 2 % or less
     - 1.549 %
     - fast_hot
     - extracted core
     - startup, 200 mV (make test)

.. list-table:: Clamp
   :header-rows: 1
   :widths: 24 14 12 14 12 12 22

   * - parameter
     - conditions
     - limit
     - figure
     - corner
     - source
     - run
   * - clamp current at 1.0 V
     - DC sweep of vout
     - 100 nA or less
     - 57.5 nA
     - fast_hot
     - extracted
     - clamp (make test)
   * - output at which the clamp sinks 1 uA
     - 0.1 V/us ramp with 40 mV of 40 MHz ripple
     - 1.3 V or more
     - 1.403 V
     - fast_hot
     - extracted
     - clampramp (make test)

Output against input and load
-----------------------------

These are the sweeps of record/vout_vs_vin.csv and record/vout_vs_load.csv
(startup bench, extracted core). The output is the mean over the last 1 us
of the run, which lasts 60 us at 150 mV and below and 20 us above. At
175 mV, and at 2 and 4 uA, the output is still rising by a few percent at
the end of the run, so those figures are lower bounds of the settled
output. The sweeps were made with the previous supervisor, which drew
about 0.4 uA more at tt (see "Typical curves").

.. list-table:: Output (V) at 1 uA (make record-vin)
   :header-rows: 1

   * - input
     - tt
     - slow_cold
     - fast_hot
     - input power at tt
   * - 100 mV
     - 0.012
     - 0.004
     - 0.031
     - 10.5 uW
   * - 125 mV
     - 0.229
     - 0.025
     - 0.506
     - 18.6 uW
   * - 150 mV
     - 0.831
     - 0.659
     - 1.027
     - 27.8 uW
   * - 175 mV
     - 1.248
     - 1.006
     - 1.308
     - 40.1 uW
   * - 200 mV
     - 1.451
     - 1.388
     - 1.433
     - 57.3 uW
   * - 225 mV
     - 1.492
     - 1.445
     - 1.478
     - 80.6 uW
   * - 250 mV
     - 1.523
     - 1.479
     - 1.511
     - 111.8 uW

.. list-table:: Output (V) at 200 mV (make record-load)
   :header-rows: 1

   * - load
     - tt
     - slow_cold
     - fast_hot
   * - 0
     - 1.481
     - 1.432
     - 1.466
   * - 1 uA
     - 1.451
     - 1.388
     - 1.433
   * - 2 uA
     - 1.362
     - 1.129
     - 1.359
   * - 4 uA
     - 0.668
     - 0.378
     - 0.728
   * - 6 uA
     - 0.047
     - 0.030
     - 0.110
   * - 10 uA
     - 0.020
     - 0.015
     - 0.024

The converter is meant for 1 uA. It holds more than 1.1 V up to 2 uA at
every corner and collapses between 2 and 4 uA, where pg never rises.

.. list-table:: Power-good thresholds over 30 mismatch samples (make record-pg)
   :header-rows: 1

   * - corner
     - rising (V)
     - falling (V)
     - hysteresis (V)
   * - tt
     - 0.842 to 0.888
     - 0.678 to 0.739
     - 0.149 to 0.175
   * - slow_cold
     - 0.868 to 0.904
     - 0.607 to 0.713
     - 0.174 to 0.278
   * - fast_hot
     - 0.818 to 0.866
     - 0.679 to 0.731
     - 0.130 to 0.148

Typical curves
--------------

Every curve is drawn by ``make plots`` (tools/plots.tcl) through ngspice's
gnuplot command, from the record CSVs and the raw files of the record runs.
The records were made before the supervisor was brought within its current
budget and have not been rerun with it, so the power-good curves show the
previous comparator and the output curves a load about 0.4 uA heavier at
tt. The tables above are from the present design.

.. figure:: plot_startup.png

   Output after a 200 mV step with 1 uA and 5 pF, at the three corners.
   startup bench, extracted core, runs of make record-vin at 200 mV. The
   output dips where pg starts to charge its 6 pF pin from it, at 3 to
   5 us at tt and fast_hot and near 11 us at slow_cold.

.. figure:: plot_vout_vin.png

   Output against the generator voltage at 1 uA, at the three corners.
   startup bench, extracted core, make record-vin.

.. figure:: plot_pin_vin.png

   Input power against the generator voltage at 1 uA, at the three
   corners. startup bench, extracted core, make record-vin.

.. figure:: plot_pce_vin.png

   Load power over input power against the generator voltage at 1 uA, at
   the three corners. startup bench, extracted core, make record-vin.

.. figure:: plot_vout_load.png

   Output against the load at 200 mV, at the three corners. startup bench,
   extracted core, make record-load.

.. figure:: plot_model.png

   Output against load at 200 mV: the extracted core at the three corners
   (startup bench, make record-load) and the model fitted at each corner
   (make record-model, record/model_vs_load.csv). See "Model" below.

.. figure:: plot_pg.png

   Rising and falling thresholds of pg for each of the 30 mismatch
   samples, at the three corners. pg bench (0.01 V/us ramp), schematic,
   make record-pg.

Layout
------

The esro, pump and clamp are drawn by Magic Tcl scripts in layout/ and are
clean in Magic's and KLayout's DRC and match their LVS netlists
(signoff/core.toml). The pictures are drawn from build/layout/CELL.gds by
``make pictures``. The reference and pgcomp are not drawn yet.

.. figure:: layout_esro.png

   esro (layout/esro.tcl)

.. figure:: layout_pump.png

   pump (layout/pump.tcl)

.. figure:: layout_clamp.png

   clamp (layout/clamp.tcl)

Application information
-----------------------

Inductors
~~~~~~~~~

Eight inductors sit next to the die (spice/tank.spice).

.. list-table::
   :header-rows: 1

   * - part
     - value
     - from
     - to
   * - L1, four
     - 9 uH
     - vin
     - d1, d2, d3, d4
   * - L2, four
     - 18 uH
     - dk
     - gk+1 (d4 to g1)

The ring runs at 17.7 to 21.8 MHz over the corners and inputs (make
record-vin). The simulations model each inductor with a Q that peaks at 8
at 20 MHz, so the parts need a Q of 8 or more over that range. Parts with
less Q have not been simulated, and less Q leaves less loop gain for the
start-up at slow_cold and 150 mV.

The parts' Q must not rise much above this near the quadrature frequency.
In the first cut the ring left its wanted antiphase mode for quadrature, at
265 degrees and 33 MHz (fast_hot, 250 mV), and a part whose Q rises with
frequency favours that mode. The mode rows were therefore also run with a
tank whose loss is all in series, which gives Q = 8 at 20 MHz and Q = 13
near 33 MHz (rows antiphase_series_tank and
antiphase_slow_start_series_tank at fast_hot, 181.3 to 185.8 degrees, make
test, see doc/design_review.rst, C1 and C2). Parts with more than about
Q 13 near 33 MHz have not been simulated, so Q 13 there is the limit.
Together with Q 8 at 20 MHz this sets a window. With series loss alone Q
rises in proportion to frequency, so a part with much more than Q 8 at
20 MHz can exceed 13 at 33 MHz.

Every part must self-resonate at 250 MHz or more, which means a self
capacitance under 0.045 pF for L1 and 0.023 pF for L2. The tank of the
sign-off runs has no self-capacitance. ``make record-srf`` reran the
start-up with each inductor's self-capacitance set for a self-resonance of
100 to 300 MHz (startup bench, extracted core, record/vout_vs_srf.csv).
The capacitance across each L2 couples the drain straight to the next gate
and lowers the gate amplitude, and the slow corner loses its start-up
margin first:

.. list-table:: Start-up at slow_cold against the parts' self-resonance (make record-srf)
   :header-rows: 1

   * - self-resonance
     - output from 150 mV (limit 0.45 V)
     - time to 0.9 V at 200 mV (limit 4 us)
   * - none (sign-off tank)
     - 0.659 V
     - 3.554 us
   * - 300 MHz
     - 0.622 V
     - 3.711 us
   * - 250 MHz
     - 0.605 V
     - 3.764 us
   * - 200 MHz
     - 0.573 V
     - 3.920 us
   * - 150 MHz
     - 0.502 V
     - 4.235 us (missed)
   * - 100 MHz
     - 0.309 V (missed)
     - 5.440 us (missed)

At tt and fast_hot the record's checks (start_150mv, rise_4us, vout_1ua
and pin_60uw) hold at every self-resonance, and the input power at tt falls
with self-capacitance (51.5 uW at 100 MHz). Discrete parts of 9 and
18 uH seldom resonate this high, so a board with real parts needs its own
run of ``make record-srf`` with their self-capacitance, and the start-up
limits at the slow corner may not hold with them (doc/design_review.rst,
D1).

Power-good
~~~~~~~~~~

pg swings from vss to vout, so its high level follows the rail, not the
receiver's own supply. The comparator watches a 48-unit res_xhigh_po
divider of vout against the reference (0.360 V at tt) and switches from tap
19 to tap 22 once pg is high, so pg rises near 0.87 V and falls near
0.77 V. pg is held low until the reference's ready is up, which needs vref
settled, vout no longer rising faster than about 0.1 V/us and vout above
about twice vref. The pull-up is a switch and a 0.85 Mohm poly resistor,
which charges the 6 pF pin as an RC of about 5 us, so the receiver must
have a Schmitt-trigger input supplied from vout. A plain CMOS input would
draw crowbar current through the slow edge and could toggle on the pump
ripple.

.. list-table:: Supervisor supply current at vout = 1.0 V (reference and pgcomp, pg high)
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - current
     - limit
     - run
   * - tt
     - 106.6 nA
     - 150 nA
     - supply, scratch run of the committed netlists
   * - slow_cold
     - 74.9 nA
     - 150 nA
     - supply, scratch run of the committed netlists
   * - fast_hot
     - 225.5 nA
     - 300 nA
     - supply, scratch run of the committed netlists

The sign-off figures of these rows, and of fs, 70 C and sf, 0 C, are in
README.md. At tt the divider takes about 33 nA, the bias string about
32 nA and its copies about 20 nA, and the reference about 24 nA (scratch
decks of each block, design notes). The reference's native stack sets most
of the rise at fast_hot.

pg is valid down to a dead rail. When the comparator reports the rail low,
a brown-out path charges a node from the pin through a native diode, and an
LVT pull-down on that node takes the pin to 0 V even after vout has
collapsed. On a load step from 1 to 10 uA and with the generator dropping
to half, the pin is above 0.3 V with vout under 0.75 V for at most 5 us
(brownout bench). Below about 0.3 V of vout no device is powered, so the pin
is then held only by its own discharged state.

At 150 mV the output passes the rising threshold at tt and fast_hot, and
charging the pin from the 5 pF output sags it close to the falling level
(lowest output after pg rises 0.8035 V at tt, startup at 150 mV, scratch
run). Below the input range the sag is deeper: at 145 mV and tt pg was
high for 12.6 us with vout under 0.80 V, and for 4.3 us with 20 pF on vout.
A clean pg below 150 mV therefore needs more than 20 pF on vout, which no
run has yet shown.

Known limits
~~~~~~~~~~~~

The first is listed in signoff/pending with its records.

- At the fs, 70 C crossing the clamp first sinks 1 uA at 1.260 V on the
  rippled ramp, under the 1.3 V row (clampramp, extracted clamp,
  doc/crossings.rst). The converter still gives 1.285 V from 200 mV there.
- Below 150 mV pg can be high while the output is under 0.80 V (see
  "Power-good" above).
- The comparator's input moves vref by -1.8 to +1.2 % while vout ramps at
  0.3 V/us (scratch deck, design notes); ready holds pg until vout stops
  rising, so the thresholds are read on a settled reference.
- The start-up limits at slow_cold hold only with inductors that
  self-resonate at 250 MHz or more (see "Inductors" above).

Not covered in this release
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- There is no logic in this release, so there is no logic bench, no reset
  test and no OpenROAD flow.
- The output is not regulated, and there is no hand-over to the
  microcontroller's converter. Both come later.
- The reference and pgcomp are simulated from their schematics, as they are
  not drawn yet (listed in signoff/pending).

Model
-----

model/ holds a real-number SystemVerilog model for chip simulations, with
real-valued ports, which runs in Icarus Verilog (``iverilog -g2012``). Its
top, ``copstart_model``, takes ``vin`` and ``i_load`` and gives ``vout``,
the ring frequency, the gate amplitude, whether the ring runs, and the
clamp and bias currents. It follows M. B. Machado, "Ultra-Low-Voltage
Oscillators with Application to Energy Harvesting Circuits" (doctoral
thesis): the ring's frequency and start-up condition (Section 2.2.1,
equations 2.18 and 2.20), and the Dickson output for exponential diodes
driven by a sine (Section 4.2.3, equation 4.25). The model adds what that
equation leaves out at 1.8 pF and 20 MHz: the gate swing divided between
each pump capacitor and its node's parasitic capacitance, and the charge
that each capacitor passes per cycle. The clamp's DC curve and the supply
current of the reference and comparator are tables.

Its parameters come from block simulations at each corner, made by the
model bench of signoff/copstart.toml on the extracted core: Isat and n from
a DC sweep of the drawn pump diode, the ring device's transconductances,
the clamp and bias curves, the gate amplitude and frequency of the core,
and the gate capacitance, swing division and pump capacitance from an AC
run. The gate amplitude is not predicted. It is taken from the transistor
core at 200 mV and 1 uA, and the model only decides whether the ring runs.

.. list-table:: Model against transistors at 200 mV and 1 uA (model bench, make test)
   :header-rows: 1

   * - corner
     - transistors
     - model
     - error (limit 8 %)
     - Isat
     - n
     - ring frequency, core and model
   * - tt
     - 1.4507 V
     - 1.4576 V
     - 0.478 %
     - 31.25 pA
     - 1.0996
     - 19.70 and 23.04 MHz
   * - slow_cold
     - 1.3881 V
     - 1.4145 V
     - 1.905 %
     - 1.956 pA
     - 1.0871
     - 20.10 and 22.89 MHz
   * - fast_hot
     - 1.4334 V
     - 1.4480 V
     - 1.021 %
     - 744.3 pA
     - 1.1316
     - 19.44 and 23.00 MHz

The model holds near its fitting point, as the plot of output against
load in "Typical curves" shows. From 0 to 2 uA it stays within
0.25 V of the transistors (worst at slow_cold and 2 uA, 1.365 V against
1.129 V), but at 4 uA and more it reads far high (1.05 to 1.15 V against
0.38 to 0.73 V at 4 uA), because a heavier pump load lowers the gate
amplitude (0.373 V at 1 uA to 0.345 V at 4 uA at tt) while the model keeps
the amplitude of its fitting run. The frequency of equation 2.18 is 14 to
18 % above the core's, because the equation's stage has no drain
capacitance. Use the model for the output near 1 uA and for system
simulations of the start-up logic, not for the converter's load limit.
