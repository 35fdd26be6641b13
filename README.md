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
                                              reference (vref, ibias, ready) <--+ supply
                                              pgcomp (divider, comparator) <----+--> pg
```

| cell | source | ports |
|---|---|---|
| esro | xschem/esro.sch | vin d1 d2 d3 d4 g1 g2 g3 g4 vss |
| pump | xschem/pump.sch | vin g1 g2 g3 g4 vout vss |
| clamp | xschem/clamp.sch | vout vss |
| reference | xschem/reference.sch | vdd vref ibias ready vss |
| pgcomp | xschem/pgcomp.sch | vdd vin_ref ibias ready pg vss |
| core | spice/core.spice | vin vout d1 d2 d3 d4 g1 g2 g3 g4 vss |
| copstart (die) | spice/copstart.spice | vin vout pg d1 d2 d3 d4 g1 g2 g3 g4 vss |
| tank (off chip) | spice/tank.spice | vin d1 d2 d3 d4 g1 g2 g3 g4 vss |

## Results

All figures are from the schematic netlists, with estimated wire and MIM
bottom-plate loads, in `signoff run signoff/copstart.toml` (run by `make
test`). Each figure is the worst over the corners the row covers, and the run
column names the bench and the corner that made it. No layout exists yet.

| row | limit | figure | run | status |
|---|---|---|---|---|
| main_tt: output from a 200 mV step | 1.0 V or more | 1.168 V | startup, tt, 200 mV | met |
| vout_1ua: output at 1 uA from 200 mV | 1.0 V or more | 1.043 V | startup, fast_hot, 200 mV | met on the schematic |
| start_150mv: output from 150 mV | 0.45 V or more | 0.558 V | startup, slow_cold, 150 mV | met on the schematic |
| rise_4us: time to 0.9 V into 5 pF and 1 uA | 4 us or less | 3.46 us | startup, slow_cold, 200 mV | met |
| pin_60uw: input power at 200 mV and 1 uA | 60 uW or less | 59.10 uW | startup, tt, 200 mV | met |
| main_pg: pg at the end of the start-up | 0.9 V or more | 1.042 V | startup, fast_hot, 200 mV | met |
| pg_start: output when pg first rises | 0.80 V or more | 0.943 V | startup, fast_hot, 200 mV | met |
| ref_start: reference error when pg rises | 2 % or less | 1.09 % | startup, slow_cold, 200 mV | met |
| pg_rise: rising threshold, 30 mismatch samples | 0.80 to 0.95 V | 0.878 to 0.902 V | pg, tt | met |
| pg_hyst: hysteresis, 30 mismatch samples | 50 mV or more | 126 mV | pg, tt | met |
| pg_rise_corners: rising threshold, nominal | 0.80 to 0.95 V | 0.966 V | pg, slow_cold | pending |
| pg_hyst_corners: hysteresis, nominal | 50 mV or more | no fall before 0.70 V | pg, slow_cold | pending |
| model_8pct: model against transistors | 8 % or less | none, no model yet | | pending |
| antiphase: phase g1 to g2 | 160 to 200 degrees | 180.7 to 182.7 | startup, all corners, 200 mV | met |
| antiphase_slow_start: phase after a seeded wrong-mode start | 160 to 200 degrees | 179.8 to 182.9 | modestart, all corners, 150 and 200 mV | met |
| vmax_1v8: unloaded output at 250 mV | 1.8 V or less | 1.161 V | noload, fast_hot | met |
| pg_one_edge: pg edges in the start-up | exactly 1 | 1 | startup, all corners, 200 mV | met |
| pg_ramp_one_edge: pg edges on the slow ramp | exactly 1 | 1 | pg, all corners | met |
| pump_stage: smallest middle pump step at 0.4 V gates | 0.2 V or more | 0.280 V | pump, slow_cold | met |
| clamp_leak: clamp current at 1.0 V | 100 nA or less | 26.5 nA | clamp, fast_hot | met |
| clamp_leak_cold: clamp current at 1.0 V | 20 nA or less | 0.51 nA | clamp, slow_cold | met |
| start_100mv (stretch): output from 100 mV | 0.30 V or more | 0.012 V | startup, tt, 100 mV | unmet, gates nothing |
| pce_5pct (stretch): efficiency at 200 mV and 1 uA | 5 % or more | 1.98 % | startup, tt, 200 mV | unmet, gates nothing |

"Met on the schematic" marks the rows that the specification holds on
extracted transistors: they stay open until the core is drawn. The pg rows
with 30 samples are judged by `signoff` at tt only, so the same figures are
held at every corner by the project rows pg_rise_corners and pg_hyst_corners.
signoff/pending lists every open item with its reason. At tt a start-up run
of 20 us takes about 11 s of one thread.

## Benches

Benches are plain ngspice decks in bench/. Each writes a raw file, and a Tcl
script in measure/ reads it and prints the figures.

| bench | stimulus and load | figures |
|---|---|---|
| startup | generator step to vdd in 100 ns through 5 ohm, die and tank, 5 pF and a 1 uA sink on vout, 6 pF on pg, 20 us | t09_us, vout_v, pin_uw, pce_pct, pg_v, pg_rise_v, pg_edges, vref_err_pct, phase_deg, amplitude_v, frequency_mhz |
| modestart | input held at 100 mV with the gates seeded in quadrature or in phase, then raised to vdd over 4 us | phase_deg, amplitude_v |
| noload | as startup at 250 mV with no load, 30 us | vmax_v, vend_v |
| pg | reference and pgcomp, vout to 0.7 V in 0.3 us through 100 kohm and 5 pF, then 0.01 V/us to 1.05 V and back to 0.7 V | rise_v, fall_v, hyst_v, pg_edges |
| pump | pump alone, 30 MHz sine gates of 0.4 V through 100 ohm, 1.17 uA out | step1_v to step9_v, stage_min_v, vout_v |
| clamp | clamp alone, vout swept from 0 to 2 V | leak_na, sink_1v8_ua |
| esro | every gate and drain held at the input | stage_ua |

## Commands

```
make sim     # start-up transient of the whole converter at tt
make test    # measurement tests, then signoff run on every configuration, then signoff/pending
```

`make test-measure` runs only the tcltest suites of the measurement scripts.
`make netlist` writes the simulation netlists (with estimated wire loads) to
build/xschem/ and the LVS netlists (without them) to build/lvs/. Netlists are
never committed. `bash .ci/run` installs what the tests need and runs
`make test`.

## Tools

The project needs ngspice, xschem, tclsh 8.6 with tcltest, the SKY130 kit
(sky130A under `PDK_ROOT`) and `signoff`, the sign-off command installed on
the build machine. `signoff run` runs the project's benches at the corners of
signoff/copstart.limits.toml and holds every figure to its limit. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints.

## Off-chip inductors

The converter needs eight inductors next to the die, on pins d1..d4 and
g1..g4.

| part | value | from | to | needed at the oscillation frequency (about 20 MHz) |
|---|---|---|---|---|
| L1, four | 9 uH | vin | d1, d2, d3, d4 | Q of 8 or more |
| L2, four | 18 uH | dk | gk+1 (d4 to g1) | Q of 8 or more |

The simulations model each inductor with a Q that peaks at 8 at 20 MHz and
has no self-resonance, with 1 pF of pad and board on every pin. The parts'
own capacitance adds to that 1 pF and lowers the frequency, so their
self-resonant frequency must lie well above the oscillation, at 60 MHz or
more (under about 0.8 pF for L1 and 0.4 pF for L2).
