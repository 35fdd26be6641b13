Design notes
============

Each entry is a failure met while building the converter, with its cause and
the fix that was made. Figures are from scratch transients of the blocks or of
the whole converter at the corner named, unless a bench is named.

Oscillator
----------

Stages sized for 30 uA oscillate weakly into the pump
   With W = 6 um (30 uA per stage at tt and 200 mV) the gates reached only
   0.17 V into an estimated pump load. At VGS = 0.2 V the native device gives
   only about 8 uS per uA, and the tank and pump losses leave a loop gain of
   1.27. W was raised in steps. The current while oscillating turned out to be
   lower than the standing current, not higher as the power budget assumed.

The first full-size ring was still too slow with the real pump
   With W = 16 um and the 30 um pump diodes, the output took 7.7 us to reach
   0.9 V at tt, because the real pump loads the gates far harder than its
   estimate while it charges its flying capacitors. A sweep of the whole core
   (device width, diode width, capacitor size and inductor value) gave
   W = 36 um, 60 um diodes and L1 = 9 uH, L2 = 18 uH: 2.7 us at tt and 3.5 us
   at slow_cold and 200 mV, for 59 uW at tt.

The gate swing is about 1.9 times the drain swing, not 1 + K
   The 1 pF drain pad pulls the frequency down, which caps the gate to drain
   ratio near 1 + Cg/Cd for K from 2 to 3. K was kept at 2 and the capacitors
   added on the drains were kept small (0.1 pF star capacitors).

A small kick capacitor cannot give a 10 mV kick
   The 100 ns input ramp spans about two periods, so only about a tenth of the
   coupled step reaches the oscillation frequency. A 1 pF kick slowed the
   start-up. We kept 0.1 pF and rely on the fast growth of the antiphase mode
   (0.3 to 0.6 us to 90 % amplitude).

Quadrature won at ff, 70 C and 250 mV
   With 10 kohm between d1 and d3 and between d2 and d4 the ring ran at 265
   degrees and 33 MHz and drew 224 uW (start-up at fast_hot and 250 mV).
   Those resistors carry no current in the wanted mode, so they were cut to
   about 2 kohm (W = 1.41 um, L = 8 um). Scratch start-up runs then gave 180 to
   189 degrees at fast_hot with 200 and 250 mV, also with the series-loss
   tank, and at ff, 70 C with high R and C. The start-up at slow_cold and
   200 mV became about 0.1 us slower, because the resistors also damp the
   unbalanced build-up before the ring locks into antiphase.

Input power stays above 54 uW at tt
   Narrower ring devices lower the input power but slow the start-up at
   slow_cold, where rise_4us binds. In scratch start-up runs with the
   relaxed clamp, W = 36 um gave 56.3 uW at tt and 3.51 us at slow_cold, W =
   34 um gave 54.9 uW and 3.89 us, and W = 32 um gave 54.0 uW and 4.06 us.
   We kept 36 um: 54 uW at tt would leave rise_4us without margin at
   slow_cold on the schematic, before extraction adds its load.

A 60 MHz self-resonance was enough by estimate but not in simulation
   The inductor guideline asked for a self-resonance of 60 MHz or more, from
   the self-capacitance being small against the 1 pF pin load. A scratch
   copy of the startup bench with 0.8 pF across each L1 and 0.4 pF across
   each L2 (60 MHz) drew 72 uW at tt and 200 mV, over the 60 uW of
   pin_60uw, and 0.14 pF across L2 alone cut the output from 150 mV at
   slow_cold to 0.49 V. The tank now takes each part's self-capacitance
   (cs1 across L1, cs2 across L2), and the guideline comes from the recorded
   sweep below.

A self-resonance sweep above 100 MHz said nothing about real parts
   The first sweep set each part's self-capacitance for a self-resonance of
   100 to 300 MHz, giving L2 half the capacitance of L1, and the datasheet
   asked for 250 MHz or more. Parts of 9 and 18 uH resonate at about 25 to
   60 MHz (0.8 to 4.5 pF across L1, 0.4 to 2.3 pF across L2), so the sweep
   stopped short of every real part. make record-srf now sweeps the
   capacitance itself, the same on both parts, from 0 to 3 pF
   (record/vout_vs_cself.csv).

Real parts' self-capacitance breaks either the start-up or the input power (not fixed)
   The record has two regions. From 0.1 to 0.5 pF the ring builds up more
   weakly: at slow_cold and 200 mV the output reaches 0.9 V in 4.09 us at
   0.1 pF, 5.34 us at 0.2 pF and 6.32 us at 0.5 pF (3.35 us without), and
   at 0.2 pF the output from 150 mV at slow_cold is 0.297 V. In the 0.5 pF
   run the gate amplitude during the rise is 0.30 to 0.32 V against 0.34 V
   without, and the output rises at about half the rate. The cause was not
   isolated. From 1 pF the capacitance lowers the ring frequency (17.9 MHz
   at 1 pF and 15.0 MHz at 3 pF, tt and 200 mV, against 19.7 MHz) and
   raises the settled gate amplitude (0.409 V at 1 pF against 0.374 V).
   The start-up becomes faster (1.96 to 2.38 us at tt, 2.41 to 2.98 us at
   slow_cold), but the input power at tt and 200 mV rises from 57.1 uW to
   between 91.6 and 93.0 uW. The output rises only from 1.466 to 1.513 V because it
   already sits above the clamp's 1 uA level, so the extra power goes into
   tank loss and clamp current, not into the load. The unloaded output
   peaks at 1.768 V (sf, 0 C, 2 pF), still under 1.8 V. Every row holds
   only without self-capacitance.

Holding the rows with real parts (not built)
   Of the three changes considered, only a limit on the ring's amplitude
   acts where the record fails at 1 pF and more.

   - Limiting the amplitude once the output is high. pin_60uw is read on
     the settled output, 1.47 to 1.51 V, about 0.5 V above what vout_1ua
     and pg need. A detector on vout at about 1.2 V (above pg's rising
     threshold, under the clamp) that starves the ring devices or lowers
     their gate bias would act only after rise_4us and start_150mv are
     decided, so it costs no start-up time. It must bring the settled
     gate amplitude back to about 0.37 V, the sign-off tank's, and at the
     lower frequency of large parts a little below that, because the
     series loss of the parts grows as the frequency falls. Its cost is the
     detector's supply current from vout, which the supervisor's 150 nA
     budget (107 nA used at tt) barely holds, a control device in the
     ring's path that must not drop the input headroom at 150 mV, and the
     area of both. It also keeps the unloaded output further from 1.8 V.
   - A node capacitance on every drain and gate, large against the parts'
     self-capacitance (several pF against 0.5 to 3 pF), would make the
     spread of parts small, but it lowers the frequency and the tank's
     impedance in the way the record shows for 2 and 3 pF (14.6 to
     16.4 MHz, 86 to 100 uW at 200 mV over the corners). Restoring the frequency with smaller
     inductors lowers the tank impedance further, so the input power rises
     and the loop gain at slow_cold and 150 mV falls. With pin_60uw at
     4.9 % margin at tt this cannot be afforded. It would also cost about
     500 um2 of MIM capacitor per pF on each of the eight nodes (2 fF/um2).
   - A lower Q or a series resistance asked of the parts lowers the loop
     gain exactly where the weak region fails (slow_cold, 150 and 200 mV),
     so it would widen the band of 0.1 to 0.5 pF that fails.

   The weak build-up from 0.1 to 0.5 pF is not helped by an amplitude
   limit. It needs start-up margin at slow_cold: rise_4us has 0.65 us at
   0 pF and loses 0.74 us at 0.1 pF and 3 us at 0.5 pF. Widening the
   ring devices buys it (32 to 36 um moved the rise at slow_cold from 4.06
   to 3.51 us for 2.3 uW more at tt, "Input power stays above 54 uW at
   tt"), but about 3 us needs far more width than pin_60uw allows without
   the amplitude limit. So the change that would hold the rows across real
   parts is a wider ring for the build-up together with the amplitude
   limit for the settled power. Its cost is the area of the wider ring and
   of the limiter, the detector's current from vout, and input power
   during the build-up, which no row bounds. The 0.1 to 0.5 pF band should
   be understood first, because a part whose self-resonance lies there
   fails in the build-up whatever the settled power.

The first self-capacitance record ran every start-up twice
   signoff sim adds the points of every row of a bench to those of --at, and
   the rows that read 20 us runs at 150 mV (run_us = 20) doubled the
   start-up runs of each value, two runs at the same point that
   tools/record.tcl rejects. The record now passes run_us=0, as make sim
   does. The input and load records met the same doubling when they were
   rerun for the present supervisor (42 runs for 21 points, stopped) and
   pass run_us=0 too.

Pump and clamp
--------------

An ideal 1 uA load stopped the ring from starting
   Before the ring oscillates, the ideal sink pulled vout to -2.7 V through
   nine forward diodes. The conducting diodes then damped the gates through the
   pump capacitors and the ring never started. A real load draws nothing
   without a supply, so the benches use a 1 uA sink that fades out below 0.1 V.

The kit's p-well to deep n-well diode stops the transient
   With a pw2dn diode on every well the transient aborted with a time step too
   small at a gate node. Each well junction is now an estimated capacitor from
   the p-well to vout, sized from the kit's pw2dn parameters, and left out of
   the LVS netlist.

A shunt on a fixed-ratio divider cannot meet both clamp limits
   The best ratio of shunt current at ss, 0 C and 1.8 V to that at ff, 70 C
   and 1.0 V is about 20 to 25, against about 260 needed. The tap now sits two
   PMOS thresholds below vout, so one threshold shift moves the knee.

The first clamp overshot to 2.4 V
   A W = 10 um, L = 0.5 um shunt had a large gate that nA currents charged
   slowly. A W = 4 um, L = 0.15 um shunt has a small gate, and its overlap
   capacitance lifts the tap when vout rises fast.

The clamp conducted on the output ripple
   In the first cut the clamp's tap sat about 0.16 V above its DC level in
   the start-up transient at tt, so the clamp sank 2 uA at 1.17 V where the
   DC sweep gives 55 nA. Replaying the output waveform into the clamp alone
   showed the cause: the fast rise of vout lifted the tap through the shunt's
   gate-drain overlap, and the only path back down was the off current of the
   leaker, a few pA, so the tap kept the lift for hundreds of us. A capacitor
   from the tap to vss removed the lift but let vout overshoot to 2.5 V at
   ss, 0 C and 250 mV, because the long-L pfet diodes could not charge it.
   Wider pfet diodes with tap and mid capacitors turned the divider into a
   small charge pump driven by the ripple (the tap rose to 0.59 V with vout
   at 0.92 V at tt).

   The clamp is now one short pfet diode over five native devices at zero
   VGS. Their current is a few nA at tt and tens of nA at ff, 70 C, which
   pulls the tap back to its DC level within a few hundred ns, and it grows
   at the fast corner as the thresholds fall, so the 1 uA knee sits at 1.40
   to 1.43 V at all three corners on a rippled ramp (clampramp bench). A pfet
   of L = 3 um still lifted the tap at ss, 0 C through its gate-source
   capacitance, so L = 1.7 um was kept.

The clamp set the output and much of the input power at tt
   With the tap relaxed, the settled output at tt and 200 mV is about
   1.47 V instead of 1.17 V, and the input power fell from 59.1 to 56.3 uW
   (scratch start-up runs). The clamp still sinks about 1.5 uA at tt there,
   because the pump is sized for slow_cold and runs near 2.1 V unclamped at
   tt.

Reference and power-good
------------------------

The divider lagged a fast vout
   The poly units carry about 65 fF to substrate each, so the taps read about
   4 % low for 20 us after a fast start. Shorter units and one speed-up
   capacitor across the upper leg fixed the lag.

The speed-up capacitor then overcompensated the divider
   With no matching capacitor on the lower leg, a fast step lifted the taps
   for microseconds, and in about two thirds of the mismatch samples at tt
   ready released pg at 0.72 V. The capacitor was cut to 10 x 10 um, which
   leaves the taps within a few mV on the 0.01 V/us ramp.

The tap switches were nearly off at 0.7 V
   LVT switches passing 0.3 V with 0.7 V of gate drive let the comparator
   input float up to the tail voltage. They are now native devices.

The comparator took 5 us to decide, then had too much offset
   A mirror load with a large second-stage gate was slow, and the
   current-comparing stage that replaced it cascaded four small mirrors,
   which gave 7.8 mV sigma of input offset (about 24 mV at vout). One
   mirror of larger area now gives 3.2 mV sigma, in a DC Monte Carlo of the
   comparator alone at tt. More area slowed the mirror pole too much on the
   slow ramp.

vout stalled at fast_hot on the slow ramp
   Crowbar current in the first logic inverter (about 1 uA) held the ramp at
   the threshold through the 100 kohm source. That inverter is now
   current-starved.

Bias and reference settled too slowly at slow_cold
   Large long-L mirror gates took about 200 us to settle, and 0.5 pF on vref at
   a few nA took tens of us. The mirrors were made small and short, and a
   follower gated by the settle detector now charges vref.

The pad pull-up was first too slow, then too weak
   A 1.2 Mohm resistor charged the 6 pF pin as an RC, so pg reached only 0.66
   to 0.76 V at slow_cold by the end of the start-up. A long-L PMOS (L = 6 um)
   fixed that but made the rise on the pg bench about 80 mV late. At L = 3 um
   it sources 0.3 to 1.0 uA at vout = 0.88 V over the corners, where the
   charge delay and the supply drop on the bench's 100 kohm source balance.

The comparator bias followed the native current
   The tail current came from the native zero-VGS reference, which falls
   about 20 times from fast_hot to slow_cold, so at slow_cold pg rose at
   0.966 V on the 0.01 V/us ramp and did not fall before 0.70 V. The
   reference now also sinks a resistor-defined bias, (vdd - VGS)/5.9 Mohm
   mirrored down by four, which moves about 1.5 times over the corners. On
   the pg bench with 30 samples pg now rises at 0.842 to 0.888 V (tt), 0.868
   to 0.904 V (slow_cold) and 0.818 to 0.866 V (fast_hot).

A 23 Mohm bias string settled in about 10 us
   The substrate capacitance of a long poly string charges through the string
   itself, so after a fast vdd step the bias current reached three quarters of
   its value only after about 10 us at slow_cold (scratch transient of the
   string and its diode). The string now runs at four times the bias current
   with a quarter of the resistance and settles in about 3 us. Note that the
   simulated strings settle several times more slowly with the m=1 that the
   kit's resistor symbol writes than without it, and the design is sized to
   the netlist as written.

Narrow PMOS devices did not mirror in proportion
   A W = 5 um copy of a W = 1 um PMOS diode carried 2.1 times, not 5 times,
   its current at tt, and a W = 25 um device with 25 fingers 6.8 times. Every
   PMOS mirror on the bias now repeats one unit (W = 1 um, L = 2 um) with
   mult, or keeps its W/L at four times the area.

The divider still lagged after the fast step to 0.7 V
   With the 10 x 10 um speed-up capacitor, tap 8 sat 7 mV low at 20 us on
   the pg bench at slow_cold, which is 22 mV at vout. A 15 x 15 um capacitor
   (to tap 18 of the new 49-unit string) leaves 1.6 mV or less at the tap
   from 17 us on over the corners (scratch transient of the string).

Small mirrors gave too much offset
   With a 2 um2 LVT mirror the rising threshold spread with 23 mV sigma at
   vout over 12 samples at tt. A regular-Vt mirror matches twice as well but
   its VGS at fast_hot (0.44 V) left the input pair without drain voltage.
   The mirror is now LVT at 4/8 um, and with the 8/2 um pair the rise
   spreads with 9 to 13 mV sigma over 30 samples.

A mirrored pad pull-up moved the rising threshold
   The rise is read where the slow pad crosses half of vout, so it depends on
   the pull-up current against the droop that current causes on the bench's
   100 kohm source. A PMOS mirror pull-up gave 0.41 to 0.79 uA over the
   corners and moved the reading by up to 60 mV either way. A 0.85 Mohm poly
   resistor, in place of the L = 3 um PMOS, charges the pad at a rate that
   follows only the poly corner.

Hysteresis below the pull-up droop chattered
   With taps 8 and 9 of 25 (97 mV) and a pull-up of about 0.7 uA, vout
   drooped by about 50 mV at fast_hot when pg rose, and the comparator
   flipped back during the tap change. The taps are now 16 and 19 of 49,
   which gives about 150 mV. On the weak-supply case of the pg bench
   (200 kohm, 1 uA load) pg rises once at every corner.

The comparator decided at low supply
   At slow_cold the input pair needs about 0.8 V for its full tail current.
   A replica of the tail and of one input device at vref (room) now holds pg
   low while the replica carries less than half of its tail current. At
   slow_cold pg falls at 0.61 to 0.71 V over 30 samples, so the pg bench now
   ramps down to 0.5 V.

ready was a level trip fooled by overshoot
   The first ready waited a fixed time after vref crossed a level, so it
   released pg during the overshoot of vref. ready now needs vref within
   about 5 % below its settled value (detector MN2 against one stack B
   current), vdd high enough for the stacks (supply detector), and then a
   delay that scales with the stack B current. On the pg bench the reference
   is within 0.30 % (tt), 0.41 % (slow_cold) and 0.51 % (fast_hot) of its
   settled value when ready rises, over 30 samples.

The detector node moved too slowly at nA
   With the detector's few nA charging its node through the full supply
   swing, ready came about 14 us after the step at slow_cold. A diode clamps
   the detector node near one VGS and two copies of the clamp current clear
   the delay, so the node only swings about 0.1 V.

A capacitive power-up reset held ready low for ever
   A capacitor from vdd into a diode cleared the delay node while vdd rose.
   In the whole converter the pump ripple on vout kept that current flowing,
   and ready never rose at slow_cold (startup, slow_cold, 200 mV, scratch
   variant). A 2 x 2 um capacitor on the delay node now keeps it low while
   vdd ramps, before the detector has current.

ready rose early on the low plateau of the pg bench
   On the pg bench vout sits near 0.7 V for microseconds. At tt ready rose
   at about 0.63 V with vref 4 % low, and in some samples at 0.60 V with
   vref 14 % low, while the bias string that loads the supply detector was
   still charging. The supply
   detector MP9 now trips at about 0.67 V (tt) and 0.82 V (slow_cold), and a
   copy of the bias string current in series with the delay current (MP15)
   holds the delay until the string has settled.

ready set the falling threshold
   With the supply detector at 0.82 V at slow_cold, pg would fall there
   whenever ready dropped. The pgb gate now needs ready only to raise pg
   (pgb = NOT(above AND room AND (ready OR pgi))), so the falling threshold
   stays with the comparator.

The start-up follower overshot vref
   The follower that charged vref pushed it about 10 % above its settled
   value at slow_cold before the detector turned it off. It is removed. The
   native stacks conduct at zero VGS, so the reference has no zero-current
   state, and every transient from 0 V brings vref up on the stack current.

The input pair coupled vdd into vref
   The wells of the input devices are on vdd, so a vdd ramp injects current
   into vref through their gate-to-well capacitance. With a 32 um2 pair vref
   sat 2.6 % high in the start-up at tt while vout still rose at about
   0.15 V/us, and ref_start read 3.87 %. Wells on the tail removed that
   (0.09 %), but the tail then kicked vref when the comparator woke up, and
   main_pg fell to 0.83 V at slow_cold. The pair is now 16 um2 with its
   wells on vdd, and ref_start reads 0.20 % (tt), 0.33 % (slow_cold) and
   0.47 % (fast_hot). The margin at tt depends on the ready delay: before
   the pad switch below was lengthened, a delay capacitor of 1.8 x 1.8 um
   instead of 2 x 2 um gave 2.19 % at tt.

The pad switch leaked at fs and 70 C
   At 150 mV and fs, 70 C (scratch copy of the startup bench, nominal R and
   C) vout settled at 0.51 V and pg sat at 0.2 V, high for 12 us below
   0.80 V, with pgb high. The L = 0.35 um LVT pull-up switch leaked 0.18 uA
   at VSG = 0. At L = 2 um it leaks about 1.4 nA, and pg stays at 0 V there
   (vout 0.62 V). At 200 mV the same crossing gives one pg edge at 1.06 V.

pg rises on a drooping output at 150 mV (not fixed)
   At fast_hot and 150 mV (startup, 60 us) vout reaches the rising
   threshold, the pad pull-up then draws up to about 1 uA from the weak
   pump, and vout droops to 0.74 V, above the falling threshold of about
   0.70 V. pg keeps charging slowly, is above half of vout for 0.9 us while
   vout is below 0.80 V, and its pad crossing reads 0.731 V. At tt and
   slow_cold vout settles below the threshold (0.84 V and 0.63 V) and pg
   stays low. A weaker pull-up would move this case, but main_pg at
   slow_cold has only 1.4 % margin. This was not tried.

The comparator still takes 1.2 to 2.6 us to decide (not fixed)
   On the 0.01 V/us ramp (scratch copy of the pg bench, nominal) the second
   stage switches 1.8 us (tt), 2.6 us (slow_cold) and 1.2 us (fast_hot)
   after the comparator input crosses vref, because the first stage has to
   swing out of triode through the large mirror. Smaller devices were faster
   but gave 17 to 23 mV sigma at vout.

The bias costs current
   The resistor bias string draws about 100 nA at 1.0 V. The reference and
   pgcomp together draw 0.31 uA at slow_cold, 0.39 uA at tt and 0.69 uA at
   fast_hot at 1.0 V (operating point), against 0.15 uA in the current
   budget. vout_1ua at fast_hot fell from 1.043 V to 1.028 V, and main_pg
   at slow_cold reads 0.913 V.

Charging the pin droops the output below 0.80 V at 150 mV (not fixed)
   With the new clamp and the drawn core, the output settles at about 0.85 V
   from 150 mV at tt, within tens of mV of the rising threshold, and at
   1.03 V at fast_hot only after tens of us. Once the comparator trips, the
   pull-up charges the 6 pF pin from the 5 pF output faster than the pump
   can follow, the output droops below 0.80 V, and the hysteresis holds pg
   high. ``signoff run signoff/copstart.toml`` gave pg high for 1.68 us
   (tt) and 5.36 us (fast_hot) with the output below 0.80 V. A weaker
   pull-up resistor was tried in scratch start-up runs on the same netlists
   (0.85 Mohm gave 13.4 us at tt and 4.8 us at fast_hot there, the droop
   being that sensitive): 1.7 Mohm gave 10.2 us and 0 us, 2.5 Mohm 4.7 us and
   0 us, but pg at the end of the 200 mV start-up at slow_cold fell to
   0.72 V and 0.54 V against the 0.9 V of main_pg. A stronger pull-up of
   0.5 Mohm, to charge the pin before the output sags, made it worse: 4.8 us
   and two edges at tt, 6.7 us at fast_hot. The pull-up stays at 0.85 Mohm
   and the row pg_early is listed in signoff/pending.

The speed-up capacitor led the divider after a step
   The divider (49 res_high_po units of 332 x 0.35 um, 15.9 Mohm) carries
   about 2.2 pF of its own along the string. As a uniform RC line with its
   bottom on vss, a ramp at the top leaves the tap at fraction x lagging by
   RC (1 - x^2) / 6, 5.2 us at tap 16 with RC = 35 us. The 0.45 pF speed-up
   capacitor to tap 18 was near the ramp-exact value C (1 + x) / 6 = 0.49 pF,
   but a lumped capacitor acts at once while the line's lag builds up over
   its slowest mode, RC / pi^2 = 3.6 us, so after a step and at the start of
   a ramp the tap led. The comparator decided at 0.764 V after the pg
   bench's step and at 0.732 V on a 0.05 V/us ramp from zero at fs, 70 C
   (pg bench, ramp = 0 and 0.05, scratch configuration). The capacitor is
   removed and the units are half as long, which quarters the RC to about
   9 us. The taps now only lag, by about 1.3 us at tap 19, for about 110 nA
   at 0.87 V instead of 55 nA.

The thresholds were read through the comparator's delay
   On 0.01 V/us the rising threshold read 25 to 48 mV above its value on a
   ramp ten times slower. The pg rows are now read at 0.001 V/us. Halving
   that rate moved every nominal threshold by 4.1 mV or less at tt, ss, ff,
   fs and sf (pg bench, rate = 0.001 and 0.0005, with the 32 um2 pair).

vref followed the fs and sf skew
   The native stacks' zero-VGS current moves about 50 mV-equivalent at fs
   and sf where an LVT diode moves 32 mV, so vref fell 9.7 % at fs, 70 C and
   rose 8.3 % at sf, 0 C (DC operating point). The kit scales each corner's
   threshold shift by the device's own W and L, and LVT fingers of
   W 0.42 um and L 0.5 um move about 1.9 times the step. Strings of three
   such fingers, 24 in parallel, on short native stacks hold vref at 356 mV
   within -1.6 % and +1.5 % at fs, 70 C and sf, 0 C and within 1.7 % at the
   three locked corners, with 0.52 % sigma over 30 samples at tt (reference
   alone). nfet_05v0_nvt diodes, a two-transistor cell with a g5v0d10v5
   diode (about 1 nA, far too slow) and narrow svt fingers (396 mV, too
   high for the comparator) were tried first and rejected.

The higher vref took the comparator's headroom
   With vref at 0.356 V and the old W/L = 4 pair, pg rose only where ready
   let it, at 0.93 V at ss, 0 C and 0.98 V at sf, 0 C. The pair's W/L was
   raised. Its n-well on the tail gave a rising threshold of 0.64 V at fs,
   70 C, and L = 0.5 um decided at 0.58 V there on a 0.01 V/us ramp, so the
   pair is W 16 um, L 1 um with its well on vdd.

vdd coupled into vref through PMOS gates
   The supply detector's PMOS (gate on vref, source on vdd) lifted vref by
   16 mV for a 0.6 V step of vdd in 3 us at ss, 0 C (reference alone,
   transient). Its gate now sits on vrefc, a separate copy of vref, which
   leaves 2.9 mV. The input pair and its replica add about 10 mV more, so
   the pair went from 32 to 16 um2 and the replica to 4 um2.

ready waits long for vref at slow_cold (not fixed)
   At ss, 0 C the reference carries about 9 nA, and the output's fast rise
   lifts vref by about 6 % through the input pair's well, which decays with
   about 5 us. ready must wait about 12 us for vref to come within 2 %, and
   the 6 pF pin then reaches only 0.762 V by 20 us against the 0.9 V of
   main_pg (startup at slow_cold and 200 mV, scratch run). A shorter delay
   gave pg 0.80 V with vref 2.05 % off, and a stronger delay current left
   ready low. Listed in signoff/pending.

The die's current at fast_hot keeps pg low on the weak supply (not fixed)
   The reference now draws 0.33 to 0.44 uA at ff, 70 C, so behind 200 kohm
   with 1 uA the pg bench's weak case settles at 0.880 V, under the
   comparator's DC trip of 0.898 V there (DC sweep), and pg stays low.
   Listed in signoff/pending.

A schematic edit dropped a tap switch
   A scripted edit that removed the speed-up capacitor also removed the
   next device line, the rising tap switch MN1, and the sense node floated
   to 0.48 V on the pg bench. It was restored and the netlist checked
   device by device against the intended one.

Measurement
-----------

Ripple on vout was counted as power-good chatter
   pg rises slowly against vout, whose pump ripple made pg - vout/2 cross zero
   several times, so one edge was counted as four. An edge now counts only when
   pg passes 70 % of vout after it was last below 30 %.

A level that is never crossed voided the whole run
   A post script that exits non-zero voids every figure of its run, so a
   start-up at 150 mV whose output never reached 0.9 V would have lost its
   vout_v too. A figure whose event never happens (no crossing, no
   oscillation) is now left out with a note, and the rows that need it fail
   as unmeasured. A missing or garbled raw file or signal still fails the
   run.

pg was counted high before vout existed
   At t = 0 vout is a few 1e-22 V, sometimes negative, so 0 V of pg passed
   "above 70 % of vout" and counted as an edge at slow_cold. At 100 mV input,
   noise on a 12 mV vout gave a pg rise at 0 V. pg is now taken as low while
   vout is below 0.1 V, where no logic level exists, and an edge needs a
   positive supply.

pg read as rising at 0 V when the output wandered about zero
   At 100 mV the output stays within a few mV of zero. pg was already held
   low below 0.1 V, but the rise was still found where pg crossed half the
   output, and an output going from +1 mV to -1 mV crossed its own half
   with pg. pg_rise_v read 0 V, and the reference error that follows it
   failed the whole run, so the stretch row start_100mv had no figure. The
   half-output level is now taken from the output floored at 0.1 V
   (wave::half_supply), in the pg bench too.

Ring layout
-----------

Figures here are from ``signoff run`` and ``signoff extract`` on a scratch
analog configuration holding esro alone, at tt, slow_cold and fast_hot.

Half of vss joined the pin only through the substrate
   The guard rings of M3 and M4 reached the vss trunk only through the
   substrate, and LVS refused the net. A metal1 strap now joins the guard rings
   of M1 and M3, and another those of M2 and M4, across the column gap.

The bottom devices' drain and gate trunks coupled more than the top ones
   With 1 um between trunks, d2 and g2 ran side by side to the pad edge and
   coupled 5.4 fF, while d1 and g1, whose trunks lie 3.5 um apart, coupled
   4.0 fF. At 2 um the pairs couple 4.4 and 3.9 fF, and every drain pin
   extracts at 19.2 fF.

Saving a generated cell under a path renamed it
   Magic's ``save PATH`` renames the cell, so the next placement of that device
   could not find it. The script sets the cell's file path and saves it under
   its own name, once per cell, because two devices of equal size share one
   cell.

Layout
------

The pump and the clamp are drawn by layout/pump.tcl and layout/clamp.tcl,
which place the kit's devices with Magic's generators and wire them with
plain rectangles and vias. Both are clean in Magic's and KLayout's DRC and
match their LVS netlists in `signoff run signoff/core.toml`.

- Pump: the nine diodes sit in a row at the capacitor pitch of 33 um, inside
  one deep n-well. Each has its own p-well, whose guard ring is tied to the
  gates in local interconnect, and the n-well between the p-wells carries an
  n-tap frame tied to vout. A substrate ring on vss surrounds the deep
  n-well. Each pump node joins the cathode of one diode to the anode of the
  next in metal2 and drops in metal4 to the top plate of its capacitor, which
  lies below the gap. The bottom plates reach four gate buses in metal2
  (g1, g3, g2, g4 from the capacitors down) through metal3 stubs.
- Clamp: the five native devices M6 to M2, the pfet diode M1 and the shunt
  M7 in a row, each in its own guard ring, M1 in an n-well on vout. Every
  gate is contacted on top only. The tap is two metal1 strips, M2's drain to
  M1's drain and M1's gate pad to M7's, and a metal1 rail over the bottom
  rows of the native and shunt rings carries vss.

The deep n-well floated in the first pump layout
   The n-tap frame had local interconnect but no contact up to metal1, so the
   extracted deep n-well was a floating net of its own. LVS still matched,
   because the schematic has no well terminal. A contact at the vout end of
   the frame now ties it, and the extracted netlist shows 0.62 pF from vout
   to vss for the deep n-well.

The shunt's unused gate pad was under the metal1 minimum area
   The generator contacts the shunt's gate at both ends and only the bottom
   pad is wired. Magic and KLayout flagged the top pad (met1.6), which is now
   enlarged.

Magic counted metal4 to metal3 across each capacitor
   With the top plate covered in metal4, the extraction added about 80 fF
   from each top plate to its bottom plate on top of the 1.8 pF device,
   although the top plate shields metal4 from metal3 in silicon. Only a strip
   of a fifth of the top plate is now contacted, which leaves 19 fF.

Magic extracts the well junctions as a fixed area capacitance
   Magic gives the p-well to deep n-well junction as 0.12 fF/um2 of area,
   about 8 fF for each 65 um2 p-well. The kit's pw2dn model gives about 30 fF
   (tt) to 35 fF (ss) for the same well with its 35 um of edge at 0.5 V of
   reverse bias. Without the difference the converter with the extracted
   pump stayed in quadrature after a quadrature seed at fast_hot (modestart,
   268 degrees at 150 and 200 mV). The missing 27 fF per well now stands in
   spice/core.spice from each diode's anode to vout, by hierarchical node
   name, and the same runs end at 180 to 183 degrees. The mode selection is
   that sensitive to a few tens of fF on the pump nodes.

Adjacent gate buses coupled antiphase gates
   In the order g1 to g4 each pair of neighbouring buses carried opposite
   phases in the wanted mode, with about 17 fF between each pair, and the
   start-up at fast_hot and 200 mV came up in quadrature (267 degrees). The
   buses are now ordered g1, g3, g2, g4, so that gates of one phase lie side
   by side, and that start-up runs at 182 degrees.

The first drawn clamp let vout overshoot at ss, 0 C and 250 mV
   The tap follows a fast rise of vout only through the gate capacitances of
   the chain and the shunt's overlap. The drawn mid and tap nets add about
   3.0 fF and 2.1 fF to vss and 1.7 fF between them, which weakens that
   coupling. The DC sweep is unchanged (clamp bench at slow_cold and fast_hot,
   extracted and schematic within 0.5 %), but the unloaded start-up at ss,
   0 C and 250 mV peaks at 1.824 V with the extracted clamp against 1.410 V
   with the schematic clamp, both with the extracted pump (`signoff sim
   signoff/copstart.toml noload --corner slow_cold --at vdd=0.25`). The drawn
   clamp also no longer conducts on the ripple. At tt and 200 mV vout settles
   at 1.468 V instead of 1.174 V, and the input power falls from 60.0 uW to
   57.1 uW (startup bench). At slow_cold and 200 mV vout settles at 1.595 V,
   and ref_start reads 3.47 %, against 1.57 % with the schematic pump (with
   its estimated loads) and the schematic clamp. The clamp's tap is left to
   its redesign.

   The redesigned clamp (one pfet diode over five native devices) is drawn
   with about 0.9 fF of wiring from the tap to vss and 1.0 fF to vout
   (`signoff extract signoff/core.toml clamp`). The same noload run at
   slow_cold and 250 mV peaks at 1.537 V with it, against 1.531 V with the
   schematic clamp in a scratch copy of copstart.toml. The startup runs were
   not repeated.

The redrawn clamp's native gates floated
   With the bottom gate contact left out (``botc 0``), the generator shifts
   the device down in its cell, so the ring's top contact row lies 0.88 um
   beyond w/2 and the bottom row 0.57 um. The local interconnect from each
   gate pad stopped short of the top row, and LVS found five gates off vss.
   The script now holds an offset for each row.

The native rings sat too close to the diode's n-well
   Magic wants 0.825 um from MV diffusion to a thin-oxide n-well (hvi.5 with
   nsd/psd.5). With 1.0 um between M2's ring and M1's, the n-well's 0.18 um
   overhang left 0.82 um. The gap is now 1.1 um.

Model
-----

The Dickson equation alone read 10 % high at slow_cold
   Equation 4.25 with the fitted diode and the node amplitude gave 1.52 V at
   slow_cold and 200 mV against 1.388 V from the transistors (a scratch
   evaluation with the inputs of the slow_cold model bench). The equation
   holds every node still through each half-cycle, while each 1.8 pF pump
   capacitor passes I_L / f per cycle, about 60 mV at 2.4 uA and 20 MHz, so
   eight stages lose close to 0.45 V. The pump now subtracts that
   charge-transfer loss, with each node's total capacitance taken as the
   pump capacitor over the measured swing division (0.88). The error fell to
   1 to 2 % at the three corners.

A plain line through ln(id) missed the diode's Isat by 15 %
   Near 0.05 V the Shockley -1 term still changes the current by about
   20 %, so a straight-line fit of ln(id) against vd read Isat 14 to 17 %
   and n about 3 % off on synthetic diodes (tests/fit.test). fit.tcl now
   divides the -1 term out with the last n and fits again until n settles.
   On the drawn diode at tt that moved the fit from 26.9 pA and 1.072 to
   31.25 pA and 1.0996.

The model reads far high above 2 uA of load (not fixed)
   Swept against load with the parameters of its 1 uA fit, the model gave
   1.10 to 1.27 V at 4 uA against 0.39 to 0.87 V from the transistors, and
   0.71 to 0.82 V at 6 uA against 0.03 to 0.11 V (record/model_vs_load.csv
   against record/vout_vs_load.csv, both rerun on 2026-12-24 with the
   present supervisor). A heavier pump load lowers the gate
   amplitude (0.374 V at 1 uA to 0.327 V at 6 uA at tt), and the output
   moves by about 14 times that change, while the model keeps the
   amplitude of its fitting run. The ring model gives no amplitude, so the
   datasheet limits the model to loads near 1 uA.

The ring frequency of equation 2.18 is 14 to 18 % high
   With the gate node's capacitance from the AC run (1.66 to 1.75 pF with
   the pad) the equation gives 22.9 to 23.0 MHz against 19.4 to 20.1 MHz in
   the core transients (model bench, three corners). The thesis's stage
   has no drain capacitance, while each drain carries 1 pF of pad and the
   device's own, and the gate capacitance is taken before the ring starts,
   while the running gates swing into strong inversion. Not changed: the
   pump takes the model's own frequency, which lowers its charge loss by
   about 15 % and raises the model's output by about 1 %.

Stretch rows
------------

The analysis uses the model's own equations (record/stretch_model.csv,
make record-stretch, with the parameters that the model bench fits at tt
and 200 mV) and the power bench (record/power_split.csv, make
record-power: the start-up at tt with a zero-volt sense source on every pin
between the tank, the ring, the pump, the clamp and the supervisor, means
over 16 to 20 us). Each attempt is recorded in doc/attempts/start_100mv_N.rst
and doc/attempts/pce_5pct_N.rst with its runs.

What a start from 100 mV asks of the ring and the pump (not met)
   At tt and 100 mV the ring runs with a gate amplitude of 0.219 V, the pump
   nodes swing 0.193 V (0.88 of it), and the output stays at 0.012 V with
   the 1 uA load. Equation 4.25 with the fitted diode (31.2 pA, n = 1.10)
   and the charge that 1 uA moves through each 1.82 pF capacitor gives
   0.30 V at 1 uA from 100 mV for a gate amplitude of 0.256 V with the nine
   drawn stages, 0.241 V with 13, 0.234 V with three times the saturation
   current and 0.212 V with ten times. At the ring's 0.219 V a further stage
   gains n phi_t ln(I0(2 V_A / n phi_t) / (1 + I_L / I_sat)), about 23 mV,
   and loses I_L / (f C), about 27 mV, so stages add nothing; only the
   saturation current moves the output, to 0.10 V at three times and
   0.39 V at ten times (nine stages). The thesis's Figure 67 reads the same
   way for its zero-VT diodes of 400 to 550 nA; the LVT diode here has
   31 pA.

   The model holds the node division and the pump capacitance fixed, and
   the transistors do not: a diode three times wider (attempt 2) lowered the
   node swing from 0.193 to 0.174 V (division 0.88 to 0.79), which cancels
   its saturation current, because the diode's own capacitance loads the
   node that it pumps. Keeping the division with ten times the diode needs
   about ten times the pump capacitance, which loads the ring's gates:
   doubling the capacitors (a scratch run of the extracted core at tt and
   100 mV) lowered the gate amplitude from 0.219 to 0.208 V.

   On the ring's side (thesis, Section 2.2.1) the drains bottom at 15 to
   25 mV, so they swing about the input, and the gates swing 2.0 to 2.2
   times that at 100 mV. With g_md = 274 uS (the model bench's fit at tt
   and 200 mV) and G_P2 = 1 / (Q w L2) = 55 uS
   at 20 MHz, equation 2.23 puts the optimum L2/L1 near 1.8, so K = 2 is
   near the optimum for start-up. The pump adds G_o (1 + K) to the gain that
   the ring needs (Section 2.2.3, equation 2.31), so a larger K makes its
   load weigh more: K = 3 (attempt 1) raised the gate amplitude only to
   0.226 V, and 1 or 2 pF more on each gate (scratch runs) lowered it to
   0.221 and 0.216 V. Within the specification's Q of 8 and with LVT
   diodes, no change tried reaches the 0.256 V that nine stages need.

What 5 % at 200 mV allows (not met)
   At tt, 200 mV and 1 uA the input is 57.0 uW: tank 18.5 uW, ring devices
   23.7 uW, pump loss 10.4 uW, clamp 2.25 uW, supervisor 0.59 uW and load
   1.46 uW (2.57 %). 5 % of the input is the load's 1.46 uW at 29.3 uW, and
   the tank and ring alone take 42.3 uW. Both grow with the square of the
   input (9.2, 21.8, 42.3 and 78.5 uW at 100, 150, 200 and 250 mV), because
   the drains swing about the input, and at a given drain swing the tank's
   loss goes as 1 / (Q w L) with Q fixed at 8. The pump takes 14.8 uW, of
   which the clamp's 2.25 uW and the loss on its 1.5 uA of surplus are
   waste: at a gate amplitude of 0.33 V instead of 0.377 V the model gives
   1.34 V with 0.1 uA into the clamp and a pump input of 5.9 uW instead of
   16.1 uW. Even with that, the tank and ring would have to fall to about
   20 uW, under half, so w L must about double: four times the inductance
   at the same capacitance (half the frequency). The start-up at slow_cold
   needs the ring's present strength to reach 0.9 V within 4 us, and a
   slower ring with larger parts misses it (attempts 2 and 3).

Six attempts at the stretch rows broke locked rows (not adopted)
   Each was a start-up sweep at tt, slow_cold and fast_hot and 100, 150 and
   200 mV on the extracted core (doc/attempts/). L2/L1 = 3 and pump diodes
   three times wider raised the input at tt and 200 mV to 72.2 and
   60.46 uW (pin_60uw), because the stronger swing at 200 mV goes into tank
   and clamp loss; diodes seven times wider cut the pump nodes' swing to
   0.59 of the gates' and start_150mv to 0.233 V at slow_cold. Twice and
   four times the inductance, and four times with 24 um ring devices,
   lowered the input to 46.5, 37.9 and 33.2 uW (3.13, 3.80 and 4.23 %),
   but the slower ring missed rise_4us at slow_cold (4.017 and 5.95 us) or
   pg at 150 mV at tt. Fix: none; the circuit stays as it was, and both
   stretch rows stand in signoff/pending with their records.

Supervisor within budget, off vref, valid down to a dead rail
-------------------------------------------------------------

Figures here are from scratch decks of pgcomp (with the committed reference
where named) run through ``signoff sim`` on a scratch configuration, and from
the pg and startup benches where named.

pgcomp drew three to five times its share
   The divider (49 res_high_po units, 128 nA) and the bias string (about
   100 nA, copied 1:1 into four branches) gave 318 to 472 nA at 1.0 V. On
   res_high_po a 30 nA divider would lag about 22 us, because the RC grows
   as the square of the resistance. The divider is now 49 res_xhigh_po units
   of 83 um (30 Mohm, 33 nA at 1.0 V at tt). Its sheet of 2 kohm per square
   gives six times less capacitance for the same resistance, so the string's
   RC is about 16 us and the rising tap lags a ramp by about 2.3 us. The bias
   string is nine res_xhigh_po units of 400 um (26.5 Mohm) into a diode of
   five W 1 L 2 units, so each copy sinks 5.2 nA (slow_cold) to 8.1 nA
   (fast_hot) at 1.0 V, and the string settles within a few us. res_xhigh_po
   only sets ratios and a bias current here, so its missing temperature
   coefficient in ngspice does not move a threshold. One scratch transient
   at slow_cold started from a false operating point (vout at -1.1 V) and
   was rerun with uic. A subthreshold beta multiplier was tried for the bias
   first and did not start at ss, 0 C: the native start-up device of
   W 0.42 um passed 15 pA there.

   The current at vout = 1.0 V (transient, mean of the last 20 us, vin_ref
   through 5 Mohm, pg high with vref 0.356 V and pg low with 0.5 V):

   ========= ======= ====== ======== ======= ======
   corner    pg high pg low one copy divider string
   ========= ======= ====== ======== ======= ======
   tt        82 nA   76 nA  6.4 nA   33 nA   32 nA
   slow_cold 68 nA   63 nA  5.2 nA   29 nA   26 nA
   fast_hot  107 nA  96 nA  8.1 nA   39 nA   40 nA
   fs, 70 C  99 nA   82 nA  6.3 nA   33 nA   32 nA
   sf, 0 C   83 nA   77 nA  6.5 nA   33 nA   33 nA
   ========= ======= ====== ======== ======= ======

   The divider column is 1.0 V over the divider's resistance at the
   corner's poly, and the string column five times the measured copy. The
   rest goes to the copies (two tail units, one second-stage unit, one
   replica unit and half a unit for room) and, at fast_hot and fs, 70 C, to
   PMOS leakage.

The PMOS pair coupled the output's slope into vref
   The pair's gate-to-well capacitance to vdd moved vref by about 0.07 V per
   V/us. Moving the PMOS pair's well onto the tail was tried before and gave
   a 0.64 V rising threshold at fs, 70 C, so the pair is now LVT NMOS
   (W 4 L 1) with its body on the substrate and a tail sink to vss. The vref
   device sits on the mirror's diode side. On the output side it went into
   triode below the threshold, its source followed the rising tap, and its
   whole gate capacitance moved vref by 7.9 % on a 0.3 V/us ramp (scratch
   deck, tt). On the diode side it stays in saturation and its source
   follows vref. A 16 um wide pair moved vref by 1.8 %, a 4 um wide one by
   0.9 % (W 8 and W 4, tt). With the final netlist vref moves by -1.2 to
   -1.8 % and +0.6 to +1.2 % over tt, slow_cold, fast_hot, fs, 70 C and sf,
   0 C once vdd is above 0.8 V (vin_ref through 5 Mohm with 40 fF, 0 to 1.4 V
   at 0.3 V/us), against the 0.5 % aimed for. The residue comes from the tail
   moving while the bias follows the ramp and from the pair changing over at
   the decision (not fixed).

The second stage and room leaked at fs, 70 C
   At fs, 70 C an LVT PMOS of W 1 L 4 carries 2.5 nA at a VSG of only
   0.08 V. With vout at 0.5 V a second-stage PMOS of W 0.42 L 1 held above
   high against its one-unit sink, and the comparator reported the output
   good at 0.5 V. The second stage is now W 0.42 L 4, and the logic PMOS
   devices are L 1.

Headroom
   The tail no longer follows vout, so vout minus tail is no longer the
   headroom measure. A replica of the diode side (PMOS diode, input device
   on the sense node, one tail unit) drives room, which is high while the
   replica carries more than about half of its unit. Headroom is room above
   vout/2. On a stiff ramp room falls at 0.69 V (tt), 0.78 V (slow_cold),
   0.70 V (fast_hot) and 0.73 V (sf, 0 C). The tail node still exists and
   sits at vref minus one VGS while the comparator has headroom.

Thresholds
   The rising tap is 20 of 49 and the falling tap 24 of 49. On a stiff
   ramp of 0.001 V/us with the committed reference (vref 0.360 to 0.370 V)
   pg rises at 0.906 V (tt), 0.911 V (slow_cold), 0.894 V (fast_hot) and
   0.916 V (sf, 0 C); with vref at 0.356 V the same taps give about 0.88 V.
   The pg bench (nominal) gives 0.861 V rising, 0.739 V falling and 122 mV
   of hysteresis at tt, and gave 0.878 V, 0.742 V and 136 mV at slow_cold
   with the 1.0 Mohm pull-up that preceded the final 0.85 Mohm.

Which circuit sets the falling threshold
   On the static ramp the comparator sets it at tt, slow_cold, fast_hot and
   fs, 70 C, where room falls below it. At sf, 0 C room falls at 0.73 V,
   within a few mV of the comparator's 0.727 V at vref 0.356 V, so there
   either may end pg. In a fall faster than about 0.1 V/us the divider's lag
   delays the comparator, and the brown-out path below ends pg.

pg stayed high on a collapsed rail
   With the rail collapsing, pgb followed vout down while low, the regular
   nfet pull-down had no gate drive, and the pull-up conducted backwards.
   The brown-out path is powered from the pin's charge but fired by vout:
   MPK (in its own n-well on pg, gate on vout) charges kill through the
   diode MKD once the pin is a threshold above vout, MNS (regular Vt, gate
   on vout) holds kill low while vout is above about one threshold, and MNK
   (LVT, W 4 L 0.5) pulls the pin down. MKD keeps kill's charge, so MNK
   stays on after the pin falls below a threshold above the rail, and the
   pin goes to 0 V. kill also clears the hold, so pg waits for ready again.
   The pad pull-down MN11 is now LVT (W 4 L 0.5), so it still acts with pgb
   at 0.5 V. On a source of 1.6 V behind 200 kohm with 5 pF, 1 uA and the
   committed reference, the pin stays above 0.3 V with vout under 0.76 V for
   2.5 us (tt), 2.9 us (slow_cold), 1.8 us (fast_hot), 2.7 us (fs, 70 C) and
   1.5 us (sf, 0 C) after a load step to 10 uA that takes vout to 0 V. With
   the source dropped to 0.7 V (vout settling near 0.47 V) the times are
   3.6, 9.1, 3.0, 5.0 and 4.3 us: slow_cold and fs, 70 C miss the 5 us (not
   fixed). A 10 uA pulse of 0.3 us from 1.36 V leaves pg high at every
   corner; on this source the pin's charge, flowing back through the pull-up,
   holds vout at 0.83 V or more.

Pull-up from the charge balance
   The pin (6 pF) is larger than vout (5 pF). From 1.39 V, a 0.85 Mohm
   pull-up (RC 5.1 us) takes the pin past 70 % of vout in about 6 us and
   draws at most 1.6 uA, within the pump's spare current of 1 to 3 uA at
   200 mV, so vout stays far above the falling threshold. At 150 mV the
   spare current is well under 1 uA, so vout sags while the pin charges, and
   the 140 mV of hysteresis must cover the sag. In the start-up at slow_cold
   and 200 mV (startup bench) pg reads 1.020 V at 20 us with one edge, rises
   at vout 1.377 V, vout after the rise is 1.371 V and ref_start reads
   0.525 %. With 1.0 Mohm pg read 0.944 V and crossed 70 % of vout too late
   for an edge.

Reference within its budget
---------------------------

Figures here come from scratch decks run through ``signoff sim`` on a
scratch configuration with the reference alone, 40 fF on vref for the
comparator's gate, and biasn from the W 1 L 2 diode fed with about 5 nA at
1.0 V. Currents are the mean of the last 20 us of 300 us at vdd = 1.0 V.

The reference followed the native current
   Stack A (three natives, W = 4 um) drew 74 nA at tt and 418 nA at ff,
   70 C, and stacks B and C and their copies added about a sixth again. Stack A
   is now twelve natives in series, which cuts the current by five at the
   same width and so keeps the corner shift that the diode fingers cancel.
   The diodes are 13 strings of six fingers, the current density of the
   earlier 24 strings of three. Stack C and vrefc are gone, and the copy of
   stack B into the settle detector is switched off by ready.

   vref at vdd = 1.0 V is 0.3598 V (tt), 0.3609 V (slow_cold, +0.3 %),
   0.3552 V (fast_hot, -1.3 %), 0.3540 V (fs, 70 C, -1.6 %) and 0.3656 V
   (sf, 0 C, +1.6 %). Over 30 samples at tt it spreads with 1.38 mV
   (0.38 %) sigma, from 0.3567 to 0.3638 V. Held at 1.4 V instead of 1.0 V,
   vref is 0.1 % higher at tt.

   ===========  =====  =======  =======  ===============  ==================
   corner       total  stack A  stack B  supply detector  timer (biasn copy)
   ===========  =====  =======  =======  ===============  ==================
   tt           24.1   15.3     1.8      1.4              5.7
   slow_cold    8.1    2.4      0.2      0.2              5.3
   fast_hot     113.9  88.1     11.8     7.9              6.1
   fs, 70 C     18.8   10.9     0.9      0.9              6.1
   sf, 0 C      49.6   35.6     5.4      3.3              5.3
   ===========  =====  =======  =======  ===============  ==================

   Currents in nA at vdd = 1.0 V. Stack B's current flows into vref with
   stack A's, and the settle detector's copy carries no current once ready
   is high.

ready saw vref from one side only
   The settle detector tripped about 20 mV below the final vref and could
   not see vref above it, and the delay current ran through stack B. ready
   now waits for three conditions and then a timer. The settle detector
   (MN2 against two stack B currents) holds it while vref is more than about
   10 % low. A slope detector (50 fF from vdd into a diode, mirrored onto
   the timer) holds it while vdd rises faster than about 0.1 V/us, which is
   when the rail couples vref upward. The supply detector holds it while vdd
   is below vref plus one PMOS VSG. The timer is charged by the one biasn
   copy of the reference, so the release delay follows biasn, not the
   native current. Where ready rises cleanly (ramps from zero of 0.2, 0.3 and
   2 V/us at every corner, 0.01 V/us at tt, slow_cold, fast_hot and sf,
   0 C, and the step to 0.7 V with 0.001 V/us), vref is within 0.7 % of its
   settled value at the release, except -1.65 % at fast_hot on 0.01 V/us
   and -1.34 % at slow_cold after the step.

ready releases below 0.70 V at the fast corners (not fixed)
   The supply detector's level is vref plus the VSG of MP3 at one string's
   current. On the 0.01 V/us ramp ready rises at 0.636 V (tt), 0.765 V
   (slow_cold), 0.50 V (fast_hot) and 0.893 V (sf, 0 C), and at fs, 70 C it
   follows vdd from about 0.3 V, because vref and the settle detector are
   already valid there and the LVT PMOS at 70 C conducts at 0.15 V of VSG.
   A biasn copy as the detector's load gave 0.661 V (tt) and 0.855 V
   (slow_cold) and the same fault at the fast corners. A level of this kind
   moves about 0.4 V over the corners, while the window between 0.70 V and
   the comparator's rising threshold is about 0.15 V wide, so the detector
   needs a level tied to vref, such as twice vref from a matched divider.
   Below about 0.6 V the regular-Vt output inverters also lose their drive
   and ready follows vdd. At slow_cold on 0.05 V/us this lets ready up at
   about 0.75 V with vref 2.7 % low, because the slope detector does not
   act at that rate and the settle detector's window is 10 % wide.

ready is late at slow_cold (not fixed)
   At ss, 0 C the reference carries 2.6 nA into the gate area and the 40 fF
   on vref, so
   vref is 27 % low when a 0.3 V/us ramp reaches 1.4 V, 4.3 % low at 10 us
   and within 0.2 % only at 20 us. On the 0.2 V/us ramp ready rises at
   17.4 us, 12.4 us after vdd crosses 1.0 V, against the 8 us that the
   start-up needs. A faster reference at ss, 0 C costs current at ff, 70 C
   by the native's 38 times spread, or mismatch by less gate area.

Ready on time and at a level tied to vref
------------------------------------------

Figures here come from the startup and pg benches and from scratch decks
(reference and pgcomp alone) run through ``signoff sim`` on a scratch
configuration with the committed pgcomp.

The settle node swung the whole supply at ss, 0 C
   With two stack B currents (0.4 nA) charging and discharging it between
   0 V and vout, settle fell from 1.40 V at 8 us to 0.56 V at 14 us in the
   start-up at slow_cold and 200 mV, and ready rose at 15.0 us with vref
   within 0.2 % for 4 us already, so pg read 0.797 V at 20 us. A regular-Vt
   diode (MN13) now clamps settle near 0.45 V, and the timer hold MN8 is an
   LVT device on the same gate, so it sinks many times the clamp current
   and releases once settle falls about 0.1 V. The faster release let ready
   up at 10.4 us with vref 2.1 % low, so the timer capacitor is three times
   larger (about 50 fF, 2.5 us on the biasn copy). ready now rises at
   11.3 us (slow_cold), 6.7 us (tt) and 5.6 us (fast_hot).

The supply detector level moved with the PMOS threshold
   MP3 compared vdd with vref plus one PMOS VSG. The detector is now a level
   shift and a comparison of matched LVT fingers: MSH (six fingers, gate and
   drain on vdd) carries the current of MSS (twelve fingers at vref), so
   shift sits one vref below vdd, and MSC (six fingers, gate on shift)
   pulls low down against half a stack B current (MP4) once shift is a
   little above vref. The level is therefore about twice vref plus the body
   effect of MSH. On the static pg ramp ready rises at 0.763 V (tt),
   0.796 V (slow_cold), 0.738 V (fast_hot), 0.775 V (fs, 70 C) and 0.691 V
   (sf, 0 C). MSC with eight fingers and MP4 at a quarter of a stack B
   current moved the level down, not up (0.746, 0.776, 0.711 V), because
   MSC's drain-induced barrier lowering at a high low node sets the balance
   as much as its gate does, so that variant was dropped.

ready followed the supply below 0.6 V
   The low node is high below the level, and it holds both the timer (MN9)
   and ready itself (MN12, LVT, W 1 um) down. MN12 keeps its drive where
   the regular-Vt output inverters no longer hold ready. A 30 fF PMOS
   capacitor from vdd (MC3) lifts low with a fast rise of vdd before MP4 has
   current: without it low took about 40 us to charge at ss, 0 C and ready
   rose on the 0.7 V plateau of the pg bench. ready now stays below a
   quarter of vout from 0.30 V (fast_hot) and 0.43 V (tt) of vout up to the
   release on the static pg ramp. Below about 0.3 V no device holds ready.

   ========= ============= ======= ============ ======== =========
   corner    ready_err_pct ready_v startup pg_v vref_err supply_na
   ========= ============= ======= ============ ======== =========
   tt        0.214         0.763   1.329        0.301    106.7
   slow_cold 0.087         0.796   1.055        1.409    74.9
   fast_hot  0.325         0.738   1.370        0.609    224.8
   ========= ============= ======= ============ ======== =========

   ready_err_pct and ready_v come from the pg bench with static = 1,
   startup figures at 200 mV (one pg edge and pg_under_080_us = 0 at each
   corner), supply_na from the supply bench for the reference and pgcomp
   together. The pg bench's default ramp gives 0.236, 0.108 and 0.375 %. vref
   at vdd = 1.0 V is unchanged (0.3598 V at tt, from -1.6 % at fs, 70 C to
   +1.6 % at sf, 0 C).

ready released below 0.70 V at sf, 0 C (not fixed)
   At sf, 0 C ready rises on the pg bench's 0.69 V plateau (ready_v
   0.691 V, ready_err_pct 1.33 %), because the detector's level is below
   0.69 V there. A full stack B current in MP4 would raise it but adds about
   6 nA at fast_hot, beyond the reference's 120 nA.

ready waits too little after a fast ramp at ss, 0 C (not fixed)
   On the pg bench at slow_cold with a 0.3 V/us ramp from zero, ready rises
   with vref 2.95 % low (pg decides at 1.038 V with one edge). The settle
   window is still about 10 % wide and the timer runs 2.5 us, while vref
   needs longer after a fast ramp at ss, 0 C.

Power-good in the whole converter
---------------------------------

Figures here are from ``signoff sim signoff/copstart.toml startup`` and
``model`` on the committed netlists of the merged supervisor (nominal), as
named.

pg_early could not fail at 150 mV (E5, G4)
   With the supervisor drawing 0.4 to 1 uA, the output settled just under
   the rising threshold at 150 mV, so pg never rose there and pg_early read
   0 us. With the supervisor within its budget the output at 150 mV now
   passes the threshold at tt and fast_hot: in 60 us pg rises once, at
   0.811 V (tt) and 0.889 V (fast_hot), and the output sags to 0.8035 V
   (tt) and 0.8875 V (fast_hot) while the pin charges, then settles at
   1.083 V and 1.351 V. At slow_cold it settles at 0.727 V and pg stays
   low. The rows pg_rises_150mv and pg_clean_150mv now hold pg_early to a
   run in which pg rises.

   The case that pg_early guards now lies just below the input range. At
   145 mV and tt (80 us) the output reaches the threshold at about 0.82 V,
   the pin takes its charge from the 5 pF output faster than the pump
   supplies it, and the output sags to 0.730 V: pg is high for 12.6 us with
   the output under 0.80 V. The charge balance explains the sag. The pin
   needs about 6 pF times 0.8 V, 4.8 pC, while the pump's spare current at
   the threshold is a few tenths of a uA, so most of that charge leaves the
   output capacitance in the pin's rise time (about 5 us). With 20 pF the
   sag stops at 0.796 V and pg is high for 4.3 us under 0.80 V (100 us);
   with 40 pF the output had not reached the threshold at 100 us. At
   fast_hot and 140 mV, 20 pF gives a clean edge (lowest output after the
   rise 0.840 V, against 0.794 V and 0.63 us with 5 pF). The datasheet
   states the 150 mV input floor for a clean pg with 5 pF.

The model was compared with an output still recovering from the pin
   At slow_cold the pin charges from about 15 us, and at 20 us the output
   was still 30 mV under its settled value, which the model does not carry.
   The model bench now runs the converter for 30 us: at slow_cold the
   model's error fell from 2.63 % (1.3916 V against 1.4281 V) to 0.60 %
   (1.4196 V).

res_xhigh_po doubles the run time of the converter
   The kit models res_xhigh_po with a voltage-dependent behavioural body
   resistor, and pgcomp holds 58 of them. A 20 us start-up at tt took 84 s
   of one thread, against 45 s with the same units as plain resistors
   (scratch netlist, timing only). Each unit still stands as its own device,
   so that the divider's distributed capacitance and its matching are
   simulated as drawn. The ring mismatch rows now read the 150 mV start-up
   at 20 us (the output is at 0.55 V there at slow_cold against 0.63 V at
   60 us), which saves ten long runs.

A DC sweep does not follow the comparator's branch
   A ``.dc`` sweep of vout up and then down jumped between the two branches
   of the hysteretic comparator at almost every point in the window (pg
   bench, scratch deck, tt). The static thresholds are read instead on a
   ramp across the window only (pg bench, static = 1): vout settles at
   0.7 V for 30 us, then ramps to 1.0 V and back to 0.6 V at 0.001 V/us. It
   gave the thresholds of the full ramp within 1.5 mV at tt, slow_cold and
   fast_hot in half the run time, and halving its rate moved them by 3.4 mV
   or less.

Power-good after the brown-out bench
------------------------------------

Figures here come from bench/brownout.sp at 200 mV (run through a scratch
configuration that only raises the run time limit and saves kill, pgi, room
and above) and from the pg bench with static = 1 and dip = 1, nominal.

The static rising threshold sat low
   With taps 20 and 24 of 49 the pg bench (static = 1) gave rising
   thresholds of 0.8455 V (tt), 0.8651 V (slow_cold), 0.8306 V (fast_hot),
   0.838 V (fs, 70 C) and 0.8607 V (sf, 0 C), a mean of 0.848 V against the
   0.875 V centre of the window. The divider is now 48 units of the same
   sheet and total resistance with the rising tap at 19 and the falling tap
   at 22. The static figures are:

   ===========  ======  ======  ==========
   corner       rise V  fall V  hysteresis
   ===========  ======  ======  ==========
   tt           0.8712  0.7733  0.0979
   slow_cold    0.8968  0.7772  0.1196
   fast_hot     0.8561  0.7566  0.0995
   fs, 70 C     0.8637  0.7587  0.1050
   sf, 0 C      0.8881  0.7817  0.1065
   ===========  ======  ======  ==========

   The mean rising threshold is 0.875 V. The falling threshold is 30 to
   45 mV higher than before, so a brown-out is seen earlier, and the dip to
   0.85 V still leaves pg high with one edge at all five corners (lowest pin
   1.09 V at fs, 70 C). On that dip run pgb falls at vout 0.53 V at
   fast_hot and fs, 70 C, before the reference is settled, so decide_v reads
   0.53 V there. The spread over 30 mismatch samples was not run.

pg stayed high when the generator dropped to half
   At slow_cold the output falls at about 0.07 V/us to 0 V. The divider lags
   the fall by about 2.5 us, so room and the comparator turned pgb high only
   at vout 0.55 V (2.4 us after vout passed 0.70 V). pgb then follows the
   output down, and the W 4 pull-down with 0.45 V on its gate at ss, 0 C
   sinks well under 1 uA. The kill path did not help, because MPK needed
   the pin a PMOS threshold above vout and MNS, gated by vout, still held
   kill. The pin sat at 0.6 V until the output recovered: 15.6 us above
   0.3 V with the output under 0.70 V.

   MPK's gate is now pgi, so once the comparator reports the output low the
   pin's full charge drives kill through MKD. MNS is L 4, MKD W 2, MNK W 32
   and MN11 W 16. MN11 at W 32 loaded pgb so much that the decision came
   0.5 us later, and was worse. With the final sizes the load step (event
   1) gives 2.3 us at slow_cold, from 3.6 us. The generator at half (event
   2) gives 12.6 us: the pin falls from 0.92 V to 0.35 V within 2.5 us of the
   decision and then stalls just above 0.3 V, because kill charges to only
   about 0.39 V (pin minus the LVT diode drop at ss, 0 C) and decays to
   0.28 V, and pgb follows the output to zero. The same event gives 1.4 us
   at tt and 2.6 us at fs, 70 C. Every gate drive left after a late
   decision is under about 0.45 V at ss, 0 C, so the fix had to be an
   earlier decision on a falling output (a falling path that does not lag
   by the divider's 2.5 us) or a kill node held higher. The entry "The pin
   stalled near 0.3 V" below takes the second route.

Headroom
   room above vout/2 does not mark the comparator's headroom. On a ramp
   from zero (pg bench, ramp = 0.3) room floats near vout/2 while the bias
   is unpowered, crossing it at 0.35 V at tt and staying within 0.1 V of it
   up to 0.9 V at slow_cold. On the static window room follows sense
   through the replica, so at slow_cold it crossed vout/2 only at 0.898 V,
   3 mV before the decision, while the logic reads room through LVT gates
   with a threshold near 0.35 V. The tail sits at vref minus one VGS, 46 mV
   at slow_cold at the decision, so its sink has only about 2 kT/q there at
   every vout.

The pin stalled near 0.3 V with the generator at half at ss, 0 C
   With the generator at half, the output falls at about 0.07 V/us to
   zero. The divider lags that fall by about 2.5 us, so the comparator turns
   pgb high only at 0.55 to 0.59 V, and pgb then follows the collapsing
   output, which leaves MN11 little gate drive. The brown-out path took over,
   but its LVT diode MKD charged kill only to about 0.39 V, 0.5 V under the
   pin, and MNK stalled with the pin at 0.30 to 0.32 V: 12.6 us above 0.3 V
   with vout under the falling threshold (brownout, event 2, slow_cold,
   scratch configuration of the helper's netlist). MKD is now a native
   diode (nfet_03v3_nvt, W 2 L 0.9), whose smaller drop leaves kill high
   enough for MNK to take the pin to 0 V: 3.03 us (brownout, event 2,
   slow_cold, 200 mV, signoff sim on a copy of the configuration with that
   netlist).

ready released into the last 2 % of vref at ss, 0 C
   With the 50 fF timer capacitor, two of eight mismatch samples of the
   start-up at slow_cold and 200 mV decided with vref 2.03 % and 2.11 % off
   its final value (row ref_start_mm), while pg reached 0.984 V or more at
   20 us. The timer capacitor MC2 is now W 4.5 um (about 75 fF): the eight
   samples then read 0.89 to 1.74 % and pg 0.922 to 1.070 V (startup,
   slow_cold, 200 mV, 8 samples and nominal, signoff sim on the committed
   netlists). The two rows now share the ready delay between them, with
   about 13 % margin on ref_start_mm and 2.4 % on main_pg_mm.

room stayed low in mismatch samples at ss, 0 C
   With room's sink MNR3 at half a bias unit (W 1 L 4), 8 of 90 samples of
   the pg bench (seven at slow_cold, one at tt) never raised pg: the
   comparator turned, but the replica carried less than the sink and room
   stopped at about 0.47 V with vout at 0.98 V (sign-off run of the merged
   netlists). At W 1 L 16 every sample switched, but before the bias
   existed room floated up with vdd, the hold latched pgb low and pg began to
   rise at vout 0.80 V in the start-up at tt, ahead of ready (make sim on a
   clean clone). MNR3 is now W 1 L 8: the start-up at 200 mV gives one pg
   edge at 1.43 V (tt), 1.38 V (slow_cold) and 1.42 V (fast_hot), and all
   30 samples at slow_cold rise, at 0.838 to 0.917 V (startup and pg
   benches, nominal and 30 samples).

res_xhigh_po overflowed in the operating point of two samples
   In two of 30 mismatch samples of the pg bench at fast_hot, the Newton
   steps of the initial operating point took a divider unit's behavioural
   body to an overflow ("out of range for ^"), which ngspice reports as an
   error, so signoff voided the runs (CI run of 061ce88). Every source of
   the pg and supply benches starts at 0 V, so both now start from zero
   with uic and skip the operating point.

The hysteresis fault no longer broke an edge count
   With the tap switches on the wrong polarity of pg, the new divider gives
   10 to 46 mV of hysteresis rather than a negative one, so pg still gave
   one edge and pg_ramp_one_edge did not catch it (CI run of 061ce88). The
   dip case did not catch it either, because the 2 us dip is shorter than
   the divider's lag. The fault now aims at pg_hyst_skew, a nominal row at
   fs, 70 C and sf, 0 C (crossings), where the faulted copy reads 0.046 V
   and 0.006 V against 0.050 V.

The hold latch powered up set on a fast rise
   On the pg bench's dip case vout rises to 1.4 V in 2 us through 10 kohm.
   At tt pgb never rose: above and room floated high before the bias
   existed, pgi came up high with them, MN19 held the pull-down stack on in
   place of ready, and pg began to rise at vout 1.0 V at 1.5 us, before
   ready (5 us) and before any decision (CI run of c9b3e16). The slower
   rises of the start-up and the pg bench's ramps were clean. Fix: the hold
   (MP19 and MN19) is gated by the pg pin instead of pgi. The pin starts at
   zero behind its 6 pF, so at power-up MP19 is on, pgb is pulled up through
   MP9 while ready is low, and the hold can only act once pg has risen.
   Scratch runs of the committed netlists (signoff sim, pg bench, dip = 1):
   one edge at tt, slow_cold and fast_hot, the pin at 1.188, 1.213 and
   1.109 V in the dip. The start-up at tt (200 and 150 mV) and the
   brown-out bench at tt gave the figures they gave before.

ready released below the comparator's headroom level
   ready_headroom and ready_headroom_mm compare the output level at which
   ready releases with the level from which the comparator's replica (room)
   stays above half of vout up to the decision. Two causes were measured
   (signoff sim, pg bench, committed netlists before the fix):

   - On the static ramp with mismatch at slow_cold, ready's supply level
     (about twice vref) and room's level (the replica against a quarter
     bias unit) spread independently: -0.043 V in sample 1, 5 of 30
     samples under zero.
   - On the 0.3 V/us ramp from zero, room fell for about 1.5 us while the
     bias started (the sink MNR3 follows biasn at once, the replica's
     PMOS mirror lags), although the input pair's tail stayed near 0.09 V.
     room came back near the top, where vout is flat, and ready released
     about 2.3 us later, but by then the pin's pull-up, which starts as
     ready passes MN9's threshold, had pulled vout down by a few mV behind
     the bench's 100 kohm: -0.0022 V at tt and -0.0010 V at slow_cold.

   Three changes were run on copies of the pg bench's decks (ngspice with
   signoff's start-up file, same seeds; a sample's draw changes with the
   device count, so the 8 samples are compared as a set):

   1. noroom: pgcomp raises noroom while room is low (MPN against one
      bias unit MNN), and the reference's MN14 holds ready's timer with
      it, so ready follows room by the timer's delay. Static, slow_cold,
      8 samples: +0.0017 to +0.099 V. Ramp 0.3 V/us: +0.806 V at tt,
      -0.0019 V at slow_cold, where room's dip still ended at the top.
   2. A 50 fF MOS capacitor from vdd to room (MC4), which carries room
      across the dip. Ramps: +0.969 V (tt) and +0.978 V (slow_cold).
      Static, slow_cold: two of 8 samples under zero (-0.0625 and
      -0.0154 V), since the two levels still spread apart.
   3. Both. Static, slow_cold: +0.0017 to +0.0855 V over 8 samples; ramps
      +0.969 V (tt) and +0.980 V (slow_cold). The start-up at 200 mV and
      slow_cold over the same 8 sample seeds (decks of the CI run of
      c9b3e16 with the pin-gated hold) gave pg 0.931 to 1.078 V at 20 us
      against 0.928 to 1.078 V without the change, and vref within 1.84 %
      (1.70 % without) when pg rose.

   Both changes are in the design. In the clean-clone CI run of 7f74796,
   with the static window at 0.0005 V/us, sample 1 at slow_cold still read
   -0.0005 V: noroom, MPN (W 0.42, L 1) against one bias unit, fell while
   room was still under half of vout, and room, slowed by MC4, took about
   2 us more to pass it. Five changes of noroom's switching level were run
   on copies of that run's decks (with uic), none kept:

   - a weaker MPN (L 4 and L 8): -0.0063 and -0.0092 V at slow_cold;
   - an eight times stronger MPN (W 1.68, L 0.5): +0.0070 V at slow_cold,
     but at fast_hot, where room sits only 20 mV under vdd, the PMOS's
     leakage beat the bias unit and ready never rose (signoff sim, pg
     bench, all 30 samples);
   - a quarter-unit MNN: +0.0019 V at slow_cold, but in sample 14 at
     fast_hot ready never rose, for the same leakage;
   - an inverter on room (PMOS W 0.84 L 0.5 over NMOS W 0.42 L 4):
     +0.0048 V at slow_cold and every pg row met at tt, slow_cold and
     fast_hot, but its current while room crosses slows the start-up's
     output at slow_cold, and pg at 20 us fell to 0.9044 V in sample 3
     (main_pg_mm, 0.9 V at least; 0.9305 V without it), with 30 nA more at
     fast_hot;
   - the same inverter with a W 0.42 L 20 NMOS: pg at 20 us 0.04 to 0.66 V
     in the start-up samples, as noroom held the timer far longer.

   A PMOS that compares room with vdd cannot place noroom's level both
   above half of vout at slow_cold and below room's high level at fast_hot,
   and a ratioed inverter that can costs the start-up at slow_cold. The
   row ready_headroom_mm stood in signoff/pending with its best figure
   (-0.0005 V) and the records doc/attempts/ready_headroom_mm_1.rst to
   _3.rst until the rising tap moved to 20 (entry "pg rose over 0.95 V
   under mismatch" below). With the earlier decision the eight samples read
   0.0099 to 0.1061 V and the row is met; over 30 samples at slow_cold three
   still read under zero, down to -0.0019 V (pg bench, signoff sim on the
   tree of ee5e4a0).

A start-up sample failed in the operating point
   In the clean-clone CI run of 7f74796 mismatch sample 4 at slow_cold
   (200 mV, and 150 mV at 20 us) printed "out of range for ^" from a
   res_xhigh_po body of the divider in the first Newton steps of the
   operating point; ngspice went on with gmin stepping and ran the
   transient, but signoff voids a run whose log holds an error, so
   main_pg_mm, ref_start_mm and the two ring mismatch rows had no value
   there. The pg and supply benches had met the same overflow and start
   from zero with uic; the startup, brown-out and no-load benches, whose
   generator starts at 0 V and whose operating point was zero within
   1e-38 V, now do the same.

Margins left thin
   In the clean-clone CI run of bf78b3e: ready_headroom reads 0.0005 V at
   slow_cold on the static window (nominal), where ready follows room only
   by the timer's delay at 0.0005 V/us; ref_start_mm reads 1.842 % in
   sample 7 at slow_cold against 2 %; pg_rise reads 0.8169 V in sample 19
   at fast_hot, 17 mV over 0.80 V; main_pg_mm reads 0.9305 V in sample 3
   against 0.9 V.

The pg record took in the dip case
   The first make record-pg of this design stopped in tools/record.tcl with
   two runs at one key (fast_hot, 0.0005 V/us, nominal): the pg sweep
   passed weak = 0 and ramp = 0 but not dip = 0, so signoff sim also ran
   the dip rows' point. Both record sweeps now pass dip = 0.

pg rose over 0.95 V under mismatch
   The pg bench drove vout through 100 kohm, and charging the 6 pF pin
   through the pull-up sagged vout by 43 to 46 mV before the pin crossed
   half of vout, so every rising threshold read that much low. The taps had
   been chosen on those readings. On a 1 kohm source the comparator decided
   near vref times 48/19, and in 30 samples pg rose at up to 0.9527 V at
   slow_cold and 0.9711 V at ss, 70 C with high R and C (signoff sim on the
   tree of 062402a). Tap 20 alone brought them to 0.9055 and 0.9226 V, but
   at 150 mV and tt pg then decided earlier on the slow rise, and
   the pin's charge took vout to 0.795 V, under the 0.80 V of
   pg_clean_150mv. Four other changes were run and not taken: 49 units with
   taps 20 and 23 (0.8023 V there, but 0.9556 V in one sample at ss,
   70 C), longer divider units for more lag (0.7999 V), and the mirror
   with or without its headroom replica at W 2 L 8 (the replica held ready
   at slow_cold, pg 0.40 V at 20 us; the mirror alone gave 0.7958 V). The
   pull-up switch MP11 is now a regular-Vt pfet_01v8, W 4 L 0.5, whose
   current near 0.9 V of output is about what the pump spares at 150 mV.
   At 150 mV vout stays above 0.886 V (tt) and 0.891 V (fast_hot) after pg
   rises, and at 0 C on the slow ramp the pin reaches half of vout up to
   35 mV of output after the decision (make record-pg, signoff sim of the
   start-up, brown-out and pg benches on the tree of ee5e4a0).

ready never rose at fs, 70 C with mismatch
   On the pg bench's static window at fs, 70 C, ready stayed low in 13 of
   30 mismatch samples, so pg never rose up to 1.0 V (signoff sim
   signoff/crossings.toml pg --corner fs_hot --samples 30 on the tree of
   ee5e4a0). Sample 2 did the same on b084bc6 with the 100 kohm window.
   noroom stayed at 0.6 to 0.7 V with room about 20 mV under vdd (sample 4
   rerun with noroom saved), which points to MPN's leakage against MNN's
   one bias unit, the case of design review finding F1; the two currents
   were not measured. In sample 2 the run then jumped to vout 1.13 V under
   its 1 kohm source with no load, which was not investigated. Not fixed
   yet: listed in signoff/pending as ready_fs_hot_mm.
