# copstart

copstart is a cold-start boost converter for SKY130. It takes a body-worn
thermoelectric generator of 150 to 250 mV behind 5 ohm and builds an
unregulated rail of at least 1.0 V at 1 uA, fast enough for a
microcontroller's own converter to take over. Power-good rises once the rail
is usable.

The oscillator is an enhanced swing ring oscillator (ESRO): four native NMOS
stages, each with a drain inductor L1 to the input and a second inductor L2
to the next gate, so the gates swing well above the input. The gates drive a
nine-diode Dickson pump directly. A MOS-only reference and a hysteretic
power-good comparator run from the output, and a shunt clamp holds the output
below the thin-oxide limit.

## Block diagram

```
 generator 0.15-0.25 V, 5 ohm
   |
  vin --+-- L1 x4 (off chip) --> d1..d4     esro: 4 x nfet_03v3_nvt, ring d1->g2 ... d4->g1
        |                         | L2 x4
        |                         v
        |                        g1..g4 ----> pump: 8 x cap_mim_m3_1, two per gate
        |                                         |
        +---------------------------------------> 9 x nfet_01v8_lvt diodes --> vout --> load
                                                                                |
                                              clamp <---------------------------+
                                              reference (vref, ready; biasn in) <--+ supply
                                              pgcomp (divider, comparator) <----+--> pg
```

| cell | source | layout | ports |
|---|---|---|---|
| esro | xschem/esro.sch | layout/esro.tcl | vin d1 d2 d3 d4 g1 g2 g3 g4 vss |
| pump | xschem/pump.sch | layout/pump.tcl | vin g1 g2 g3 g4 vout vss |
| clamp | xschem/clamp.sch | layout/clamp.tcl | vout vss |
| reference | xschem/reference.sch | | vdd vref biasn ready vss |
| pgcomp | xschem/pgcomp.sch | | vdd vin_ref biasn ready pg vss |
| core | spice/core.spice | | vin vout d1 d2 d3 d4 g1 g2 g3 g4 vss |
| copstart (die) | spice/copstart.spice | | vin vout pg d1 d2 d3 d4 g1 g2 g3 g4 vss |
| tank (off chip) | spice/tank.spice | | vin d1 d2 d3 d4 g1 g2 g3 g4 vss |

The core (esro, pump and clamp) is drawn by Magic Tcl scripts that place the
kit's devices and wire them by hand. Every whole-converter figure below is
simulated with the core extracted from those layouts (capacitance only) and
the reference and pgcomp from their schematics, with the estimated loads of
the joining routes in spice/core.spice.

![esro](doc/layout_esro.png)
![pump](doc/layout_pump.png)
![clamp](doc/layout_clamp.png)

## Results

The tables below are the row tables of `signoff run` on each
configuration, copied into this file by tools/readme_tables.tcl from the
run that they name. Each row gives the worst figure over the corners,
inputs and mismatch samples that it covers, where it was found, and the
least and greatest values. "on the schematic" is signoff's label for every
run that holds the reference and pgcomp, which are not drawn yet; esro,
pump and clamp are always extracted from their layouts. signoff/pending
lists every row that is still missed, with its figure and reason.

### Specification and project rows (signoff/copstart.toml)

<!-- table copstart -->
<!-- end table copstart -->

### Crossings (signoff/crossings.toml)

<!-- table crossings -->
<!-- end table crossings -->

### Drawn blocks (signoff/core.toml)

<!-- table core -->
<!-- end table core -->

esro, pump and clamp have zero DRC errors in Magic's and KLayout's rules
and match their LVS netlists (signoff/core.toml). doc/attempts/ holds the
three recorded attempts of each row that stands out of reach, and
doc/crossings.rst records the crossing runs.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| tests/faults/pg_hyst_polarity.patch | the hysteresis tap switches take the wrong polarity of pg | spec:pg_hyst_skew (signoff/crossings.toml), on the two nominal pg runs at fs, 70 C and sf, 0 C |
| tests/faults/pump_gate_index.patch | pump capacitor k drawn on gate (k mod 4) + 1, one bus off | LVS of the pump (signoff/core.toml) |
| tests/faults/pump_pwell_source.patch | every pump diode's p-well strapped to its cathode instead of its anode | spec:diode_ideality (signoff/copstart.toml), through the model's fitted ideality |

## Benches

Benches are plain ngspice decks in bench/. Each writes a raw file, and a Tcl
script in measure/ reads it and prints the figures.

| bench | stimulus and load | figures |
|---|---|---|
| startup | generator step to vdd in 100 ns through 5 ohm, die and tank, cout (5 pF) and a sink of iload (1 uA) on vout, 6 pF on pg; 20 us, 60 us below 175 mV, or run_us; tank_series = 1 selects the series-loss tank, and tank_srf gives the inductors a self-resonance (none by default) | t09_us, vout_v, pin_uw, pce_pct, pg_v, pg_rise_v, pg_edges, pg_under_080_us, vout_after_pg_v, vref_err_pct, phase_deg, amplitude_v, frequency_mhz |
| brownout | as startup at vdd, settled with pg high, then at 25 us a load step from 1 to 10 uA for 15 us (event = 1) or the generator at half for 20 us (event = 2), and 25 us to recover | dead_us (pin above 0.3 V while vout is under vfall, 0.75 V), recovered, vout_min_v, pg_before |
| supply | reference and pgcomp, vout raised to 1.0 V in 10 us through 1 kohm and held for 300 us | supply_na (mean of the last 20 us), pg_high |
| modestart | input held at 100 mV with the gates seeded in quadrature or in phase, then raised to vdd over 4 us | phase_deg, amplitude_v |
| noload | as startup at 250 mV with no load, 30 us | vmax_v, vend_v |
| pg | reference and pgcomp, vout to 0.7 V in 0.3 us through 100 kohm and 5 pF, held 30 us, then across the window to 1.0 V and down to 0.6 V at rate (0.001 V/us, static = 1, the default); static = 0 ramps 0.7 to 1.05 to 0.5 V at rate; ramp > 0 ramps from zero at that rate; weak = 1 settles vout above the threshold behind 200 kohm with 1 uA; dip = 1 settles vout at 1.4 V and dips it to 0.85 V and back | rise_v, fall_v, hyst_v, pg_edges, decide_v, dip_low_v, ready_err_pct, ready_v, headroom_v, ready_margin_v |
| pump | pump alone, 30 MHz sine gates of 0.4 V through 100 ohm, 1.17 uA out | step1_v to step9_v, stage_min_v, vout_v |
| clamp | clamp alone, vout swept from 0 to 2 V | leak_na, sink_1v8_ua |
| clampramp | clamp alone, vout ramped at 0.1 V/us with 40 mV of 40 MHz ripple | onset_v, ripple_na |
| esro | every gate and drain held at the input | stage_ua |
| model | command bench (model/bench.tcl), described below | vout_err_pct, vout_model_v, vout_transistor_v, isat_pa, n_ideal, va_gate_v, f_core_mhz, f_model_mhz, oscillating, divide, c_pump_pf, c_gate_pf, gm_us, gmd_us, i_clamp_model_ua, i_loads_model_ua |

## Real-number model

model/ holds a real-number SystemVerilog model of the converter for chip
simulations, one block a file, with real-valued ports. It runs in Icarus
Verilog (`iverilog -g2012`). The equations are those of M. B. Machado,
"Ultra-Low-Voltage Oscillators with Application to Energy Harvesting
Circuits" (doctoral thesis), and each line that implements one carries its
number.

| file | block |
|---|---|
| model/copstart_math.sv | I0 and I1 as power series, kT/q |
| model/esro.sv | oscillation frequency (2.18) and start-up condition (2.20) of the four-stage ring; the gate amplitude is taken from the transistor core once the ring runs |
| model/dickson.sv | pump output current for a sine swing (4.25), with the swing divided between each pump capacitor and its node's parasitic capacitance and the charge-transfer loss of the finite pump capacitors, and its input power (4.26) |
| model/clamp.sv, model/loads.sv | the clamp's DC curve and the reference and comparator supply current, as tables |
| model/copstart_model.sv | top: the blocks joined as on the die, integrating the 5 pF output |
| model/tb/tb_copstart_model.sv | self-checking testbench against hand-worked values (`make model-test`) |
| model/tb/model_run.sv | runner that the model bench compiles with the fitted parameters |
| model/fit.tcl | diode fit and the other figures taken from the block runs |

The model bench (model/bench.tcl, a command bench of signoff/copstart.toml)
does this at each corner with 200 mV in, on the same netlist as the other
benches (extracted core):

1. A DC sweep of the drawn pump's first diode, with the later nodes
   grounded and the deep n-well at 1.8 V. fit.tcl fits Isat and n by least
   squares on ln(id) from 0.05 to 0.20 V, with the Shockley -1 term divided
   out.
2. The ring device's gm and drain conductance at VGS = VDS = vin, from 5 mV
   steps of the esro's gates and drains.
3. DC sweeps of the clamp and of the reference with the comparator, written
   as the model's tables.
4. A 20 us transient of the core with its tank, 5 pF and 1 uA, for the gate
   amplitude and frequency.
5. An AC run with the gates driven in antiphase at that frequency, for the
   gate node's capacitance (plus the 1 pF pad), the pump node swing over the
   gate swing, and the pump capacitor's value at the corner.
6. The startup bench itself, for the transistors' output (mean over the
   last 1 us).
7. The model in Icarus with those parameters, run until the output settles.

| corner | transistors | model | vout_err_pct | Isat | n | gate amplitude | f core | f model (2.18) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.4507 V | 1.4576 V | 0.478 % | 31.25 pA | 1.0996 | 0.377 V | 19.70 MHz | 23.04 MHz |
| slow_cold | 1.3881 V | 1.4145 V | 1.905 % | 1.956 pA | 1.0871 | 0.383 V | 20.10 MHz | 22.89 MHz |
| fast_hot | 1.4334 V | 1.4480 V | 1.021 % | 744.3 pA | 1.1316 | 0.371 V | 19.44 MHz | 23.00 MHz |

The figures are from `signoff sim signoff/copstart.toml model` at each
corner. A whole model bench takes about 65 s of one thread, most of it the
two 20 us transients. The model's frequency is 14 to 18 % above the core's,
because the thesis's stage has no drain capacitance and the gate capacitance
is taken at the operating point before the ring starts. The pump takes the
model's own frequency. In the model the clamp sinks 1.1 to 1.7 uA at the
operating point, so the clamp's steep curve holds the output near its knee
at every corner.

## Commands

```
make sim       # start-up transient of the whole converter at tt
make layout    # build/layout/CELL.gds of esro, pump and clamp
make test      # netlists, layouts, measurement and fit tests, model testbench, signoff run on every configuration, signoff/pending
make pictures  # doc/layout_CELL.png from the layouts
make model-test # the model's self-checking testbench in Icarus
make record    # sweeps of output, input power, pg thresholds and the model into record/
make plots     # doc/plot_*.png for the datasheet, from the records
```

`make test-measure` runs only the tcltest suites of the measurement scripts
and of the diode fit (model/fit.tcl).
`make record` runs four sweeps with `signoff sim` outside CI, three
simulations at a time: the start-up of the extracted core against input at
the three corners (7 minutes), against load at 200 mV (4 minutes), the pg
thresholds over 30 mismatch samples a corner (1 minute), and the model bench
at the three corners, whose fitted model is then swept against load
(2 minutes). tools/record.tcl and tools/model_sweep.tcl write one row per run
to record/*.csv, keep the runs that miss a limit, and fail the target when a
run failed. `make plots` draws the datasheet's curves (doc/datasheet.rst)
from those records and their raw files.
`make netlist` writes the simulation netlists to build/xschem/ and the LVS
netlists (without the estimated loads) to build/lvs/. Netlists, GDS and
extraction output are never committed. `bash .ci/run` installs what the
tests need and runs `make test`. The crossing record is rerun with
`signoff sim signoff/record/crossings.toml BENCH`, outside CI.

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog,
tclsh 8.6 with tcltest, the SKY130 kit (sky130A under `PDK_ROOT`) and `signoff`, the
sign-off command installed on the build machine. `make pictures` also needs
a Python with KLayout's module (`PYTHON_EXE`). `signoff run` runs the
project's benches at the corners of signoff/copstart.limits.toml and holds
every figure to its limit, and for the drawn blocks also runs DRC, LVS and
extraction. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

## Off-chip inductors

The converter needs eight inductors next to the die, on pins d1..d4 and
g1..g4.

| part | value | from | to | needed at the oscillation frequency (about 20 MHz) |
|---|---|---|---|---|
| L1, four | 9 uH | vin | d1, d2, d3, d4 | Q of 8 or more |
| L2, four | 18 uH | dk | gk+1 (d4 to g1) | Q of 8 or more |

The simulations model each inductor with a Q that peaks at 8 at 20 MHz and
has no self-resonance (the mode rows also run with a tank whose loss is all
in series, so Q rises to about 13 at the 33 MHz quadrature frequency), with
1 pF of pad and board on every pin. doc/datasheet.rst gives the Q window
and the self-resonance that the parts need.
