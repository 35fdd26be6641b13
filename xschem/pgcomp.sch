v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vin_ref}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=biasn}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ready}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=pg}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=noroom}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R[47:0] W=0.35 L=84.7 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd,tap[47:1]}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=tap[47:1],vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {Divider, 48 identical res_xhigh_po units of about 0.62 Mohm, 30 Mohm in all (33 nA at 1.0 V). The sheet of 2 kohm per square gives six times less capacitance than res_high_po for the same resistance, so the string's RC is about 16 us and the rising tap lags a ramp by about 2.3 us.} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 500 0 0 0 {name=RB[8:0] W=0.35 L=400 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l4 lab=vdd,rb[8:1]}
C {lab_pin.sym} 500 30 0 1 {name=l5 lab=rb[8:1],biasn}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=vss}
T {Bias string, 26.5 Mohm into the five-unit diode, about 25 nA at 1.0 V. On res_xhigh_po its RC is about 14 us, so the bias settles within a few us of a fast step.} 550 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RPU W=0.35 L=850 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l7 lab=pull}
C {lab_pin.sym} 1000 30 0 1 {name=l8 lab=pg}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=vss}
T {Pad pull-up, about 0.85 Mohm. From a 1.39 V output it takes the 6 pF pin past 70 % of vout in about 6 us and draws at most 1.6 uA, within the pump's spare current at 200 mV, so vout stays far above the falling threshold.} 1050 -60 0 0 0.2 0.2 {}
T {TAP SELECT} -40 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 220 0 0 {name=MN1 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l10 lab=tap[20]}
C {lab_pin.sym} -20 220 0 0 {name=l11 lab=pgb}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=sense}
C {lab_pin.sym} 20 220 0 1 {name=l13 lab=vss}
T {Rising tap 20 of 48 while pg is low. The comparator trips where the tap meets vref, so it decides at vref times 2.4, about 0.87 V at tt, with about 14 mV sigma of mismatch. Native, so it passes 0.36 V with 0.7 V on its gate.} 50 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 220 0 0 {name=MN2 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l14 lab=tap[22]}
C {lab_pin.sym} 480 220 0 0 {name=l15 lab=pgi}
C {lab_pin.sym} 520 250 0 1 {name=l16 lab=sense}
C {lab_pin.sym} 520 220 0 1 {name=l17 lab=vss}
T {Falling tap 22 of 48 while pg is high, so the comparator falls at vref times 2.18 (0.77 to 0.79 V static over the corners), about 90 mV under the rising decision and high enough that a brown-out is seen early.} 550 160 0 0 0.2 0.2 {}
T {BIAS} -40 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MN20[4:0] L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l18 lab=biasn}
C {lab_pin.sym} -20 440 0 0 {name=l19 lab=biasn}
C {lab_pin.sym} 20 470 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l21 lab=vss}
T {Bias diode, five units of the copies' size, so each copy sinks a fifth of the string current (about 5 nA at 1.0 V).} 50 380 0 0 0.2 0.2 {}
T {COMPARATOR} -40 570 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=MNT[1:0] L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=tail}
C {lab_pin.sym} -20 660 0 0 {name=l23 lab=biasn}
C {lab_pin.sym} 20 690 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l25 lab=vss}
T {Tail sink, two bias units. It returns to vss, so the tail sits at vref minus one VGS and does not follow vdd.} 50 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 660 0 0 {name=MNP1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l26 lab=right}
C {lab_pin.sym} 480 660 0 0 {name=l27 lab=sense}
C {lab_pin.sym} 520 690 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 520 660 0 1 {name=l29 lab=vss}
T {Input pair, LVT NMOS with its body on the substrate. W 4 keeps the gate-to-drain charge that a vdd ramp couples into vref under 1 %; 4 um2 for offset.} 550 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 660 0 0 {name=MNP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 980 660 0 0 {name=l31 lab=vin_ref}
C {lab_pin.sym} 1020 690 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 1020 660 0 1 {name=l33 lab=vss}
T {Input device at vref on the diode side, so it stays in saturation and follows vref while the output side swings.} 1050 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 660 0 0 {name=MPM1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l34 lab=mirror}
C {lab_pin.sym} 1480 660 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 1520 630 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1520 660 0 1 {name=l37 lab=vdd}
T {Mirror diode, 4 um2 for offset, small enough that its pole stays near 0.5 us.} 1550 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 660 0 0 {name=MPM2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l38 lab=right}
C {lab_pin.sym} 1980 660 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 2020 630 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2020 660 0 1 {name=l41 lab=vdd}
T {Mirror output, matched to MPM1.} 2050 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MPS L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l42 lab=above}
C {lab_pin.sym} -20 880 0 0 {name=l43 lab=right}
C {lab_pin.sym} 20 850 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l45 lab=vdd}
T {Second stage. Long and narrow, so that at fs and 70 C its leakage at zero VSG stays under the one-unit sink at 0.5 V; small gate for speed.} 50 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 880 0 0 {name=MNS2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l46 lab=above}
C {lab_pin.sym} 480 880 0 0 {name=l47 lab=biasn}
C {lab_pin.sym} 520 910 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 520 880 0 1 {name=l49 lab=vss}
T {Second-stage sink, one bias unit.} 550 820 0 0 0.2 0.2 {}
T {HEADROOM} -40 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MPR1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l50 lab=rdiode}
C {lab_pin.sym} -20 1100 0 0 {name=l51 lab=rdiode}
C {lab_pin.sym} 20 1070 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l53 lab=vdd}
T {Headroom replica of the diode side (MPM1, MNP1, one tail unit), driven from the sense node so that no replica gate sits on vref.} 50 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1100 0 0 {name=MNR1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l54 lab=rdiode}
C {lab_pin.sym} 480 1100 0 0 {name=l55 lab=sense}
C {lab_pin.sym} 520 1130 0 1 {name=l56 lab=rtail}
C {lab_pin.sym} 520 1100 0 1 {name=l57 lab=vss}
T {Replica input device, matched to the pair.} 550 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=MNR2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l58 lab=rtail}
C {lab_pin.sym} 980 1100 0 0 {name=l59 lab=biasn}
C {lab_pin.sym} 1020 1130 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1020 1100 0 1 {name=l61 lab=vss}
T {Replica tail, one bias unit.} 1050 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1100 0 0 {name=MPR2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l62 lab=room}
C {lab_pin.sym} 1480 1100 0 0 {name=l63 lab=rdiode}
C {lab_pin.sym} 1520 1070 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1520 1100 0 1 {name=l65 lab=vdd}
T {Copies the replica current. room is high while the replica carries more than about half of its unit.} 1550 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1100 0 0 {name=MNR3 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l66 lab=room}
C {lab_pin.sym} 1980 1100 0 0 {name=l67 lab=biasn}
C {lab_pin.sym} 2020 1130 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2020 1100 0 1 {name=l69 lab=vss}
T {About a quarter of a bias unit, so that room switches once the replica carries a fraction of its unit in every mismatch sample at ss, 0 C. A weaker sink let room float up with vdd before the bias existed, and pg rose at 0.80 V in the start-up at tt.} 2050 1040 0 0 0.2 0.2 {}
T {LOGIC} -40 1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1320 0 0 {name=MP8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l70 lab=pgb}
C {lab_pin.sym} -20 1320 0 0 {name=l71 lab=above}
C {lab_pin.sym} 20 1290 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l73 lab=vdd}
T {Gate for pgb, NOT(above AND room AND (ready OR pg)). ready is needed to raise pg but not to hold it. PMOS at L 1 to limit leakage at fs and 70 C.} 50 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1320 0 0 {name=MP13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1350 0 1 {name=l74 lab=pgb}
C {lab_pin.sym} 480 1320 0 0 {name=l75 lab=room}
C {lab_pin.sym} 520 1290 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 520 1320 0 1 {name=l77 lab=vdd}
T {Gate for pgb.} 550 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1320 0 0 {name=MP9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 1 {name=l78 lab=pgb}
C {lab_pin.sym} 980 1320 0 0 {name=l79 lab=ready}
C {lab_pin.sym} 1020 1290 0 1 {name=l80 lab=held}
C {lab_pin.sym} 1020 1320 0 1 {name=l81 lab=vdd}
T {Gate for pgb.} 1050 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1320 0 0 {name=MP19 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1350 0 1 {name=l82 lab=held}
C {lab_pin.sym} 1480 1320 0 0 {name=l83 lab=pg}
C {lab_pin.sym} 1520 1290 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1520 1320 0 1 {name=l85 lab=vdd}
T {Hold, gated by the pg pin. The pin starts at zero behind its load, so at power-up this path pulls pgb up while ready is low, and the hold cannot act before pg has risen once.} 1550 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1320 0 0 {name=MN8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1290 0 1 {name=l86 lab=pgb}
C {lab_pin.sym} 1980 1320 0 0 {name=l87 lab=above}
C {lab_pin.sym} 2020 1350 0 1 {name=l88 lab=stack}
C {lab_pin.sym} 2020 1320 0 1 {name=l89 lab=vss}
T {Gate for pgb.} 2050 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1540 0 0 {name=MN13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l90 lab=stack}
C {lab_pin.sym} -20 1540 0 0 {name=l91 lab=room}
C {lab_pin.sym} 20 1570 0 1 {name=l92 lab=stack2}
C {lab_pin.sym} 20 1540 0 1 {name=l93 lab=vss}
T {Gate for pgb.} 50 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1540 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1510 0 1 {name=l94 lab=stack2}
C {lab_pin.sym} 480 1540 0 0 {name=l95 lab=ready}
C {lab_pin.sym} 520 1570 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 520 1540 0 1 {name=l97 lab=vss}
T {Gate for pgb.} 550 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1540 0 0 {name=MN19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1510 0 1 {name=l98 lab=stack2}
C {lab_pin.sym} 980 1540 0 0 {name=l99 lab=pg}
C {lab_pin.sym} 1020 1570 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1020 1540 0 1 {name=l101 lab=vss}
T {Hold, gated by the pg pin, beside ready.} 1050 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1540 0 0 {name=MP10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l102 lab=pgi}
C {lab_pin.sym} 1480 1540 0 0 {name=l103 lab=pgb}
C {lab_pin.sym} 1520 1510 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1520 1540 0 1 {name=l105 lab=vdd}
T {Inverter for the tap select and the brown-out sense.} 1550 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1540 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1510 0 1 {name=l106 lab=pgi}
C {lab_pin.sym} 1980 1540 0 0 {name=l107 lab=pgb}
C {lab_pin.sym} 2020 1570 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2020 1540 0 1 {name=l109 lab=vss}
T {Inverter for the tap select and the brown-out sense.} 2050 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=MNKR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l110 lab=pgi}
C {lab_pin.sym} -20 1760 0 0 {name=l111 lab=kill}
C {lab_pin.sym} 20 1790 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l113 lab=vss}
T {A brown-out clears the hold, so pg waits for ready again.} 50 1700 0 0 0.2 0.2 {}
T {PAD} -40 1890 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MP11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l114 lab=pull}
C {lab_pin.sym} -20 1980 0 0 {name=l115 lab=pgb}
C {lab_pin.sym} 20 1950 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 20 1980 0 1 {name=l117 lab=vdd}
T {Pad pull-up switch, regular Vt. Near 0.9 V of vout it passes only a few tenths of a uA, about what the pump spares at 150 mV, so charging the pin does not pull vout under 0.80 V there. From 1.2 V up it passes several uA and RPU sets the rise. Leaks about 1 pA at fs and 70 C.} 50 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1980 0 0 {name=MN11 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1950 0 1 {name=l118 lab=pg}
C {lab_pin.sym} 480 1980 0 0 {name=l119 lab=pgb}
C {lab_pin.sym} 520 2010 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 520 1980 0 1 {name=l121 lab=vss}
T {Pad pull-down, LVT and W 16, so that it still sinks about 2 uA at ss, 0 C with pgb at 0.5 V while vout falls. Wider loads pgb and delays the decision.} 550 1920 0 0 0.2 0.2 {}
T {BROWN-OUT} -40 2110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MPK L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l122 lab=kd}
C {lab_pin.sym} -20 2200 0 0 {name=l123 lab=pgi}
C {lab_pin.sym} 20 2170 0 1 {name=l124 lab=pg}
C {lab_pin.sym} 20 2200 0 1 {name=l125 lab=pg}
T {Brown-out sense, in its own n-well on pg, gate on pgi. It conducts fully once the comparator reports the output low, and otherwise once the pin is a threshold above vout, so the pin's own charge powers the brown-out pull-down.} 50 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 2200 0 0 {name=MKD L=0.9 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l126 lab=kd}
C {lab_pin.sym} 480 2200 0 0 {name=l127 lab=kd}
C {lab_pin.sym} 520 2230 0 1 {name=l128 lab=kill}
C {lab_pin.sym} 520 2200 0 1 {name=l129 lab=vss}
T {Native diode, so kill keeps its charge and MNK stays on after the pin has fallen. An LVT diode left kill about 0.5 V under the pin, and at ss, 0 C the pin stalled near 0.3 V with vout collapsing.} 550 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=MNS L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l130 lab=kill}
C {lab_pin.sym} 980 2200 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1020 2230 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1020 2200 0 1 {name=l133 lab=vss}
T {Holds kill low while vout is above about one regular-Vt threshold, so a dip to 0.85 V does not fire, and clears kill once vout recovers. L 4 so that MPK wins once pgi is low.} 1050 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2200 0 0 {name=MNK L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l134 lab=pg}
C {lab_pin.sym} 1480 2200 0 0 {name=l135 lab=kill}
C {lab_pin.sym} 1520 2230 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1520 2200 0 1 {name=l137 lab=vss}
T {Brown-out pull-down on the pin, W 32 because kill reaches only about 0.4 V at ss, 0 C when the pin is near 0.9 V.} 1550 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1760 0 0 {name=MPN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 480 1760 0 0 {name=l139 lab=room}
C {lab_pin.sym} 520 1790 0 1 {name=l140 lab=noroom}
C {lab_pin.sym} 520 1760 0 1 {name=l141 lab=vdd}
T {Raises noroom while room is low, which holds ready's timer in the reference. L 1 as the logic.} 550 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1760 0 0 {name=MNN L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 1 {name=l142 lab=noroom}
C {lab_pin.sym} 980 1760 0 0 {name=l143 lab=biasn}
C {lab_pin.sym} 1020 1790 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1020 1760 0 1 {name=l145 lab=vss}
T {One bias unit against MPN: noroom draws a unit only while room is low, and nothing once room is high. A quarter unit, or a stronger MPN, let MPN's leakage hold noroom high at fast_hot, where room sits only 20 mV under vdd (design notes).} 1050 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1760 0 0 {name=MC4 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1480 1760 0 0 {name=l147 lab=room}
C {lab_pin.sym} 1520 1790 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1520 1760 0 1 {name=l149 lab=vdd}
T {Room capacitor, about 50 fF from vdd. While the bias starts, the sink MNR3 follows biasn faster than the replica's PMOS mirror, and room dipped for about 1.5 us although the input pair's tail held; the capacitor carries room across that dip.} 1550 1700 0 0 0.2 0.2 {}
