v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=g1}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=g2}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=g3}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=g4}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vout}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=vss}
T {PUMP DIODES} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M1 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 480 0 0 0 {name=l2 lab=vin}
C {lab_pin.sym} 520 30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 520 0 0 1 {name=l4 lab=vin}
T {W = 60 um: driven by the real oscillator, a wider diode charges the
output faster and still gains at ss, 0 C and 150 mV (0.51 V against 0.42 V
at 30 um). Saturation current about 0.024 pA/um there, so equation 4.25
(I0 form) gives 1.0 V at 1.17 uA from a 0.32 V gate swing with nine stages.
L = 0.35 um: as much current per um as 0.5 um (reverse short-channel
effect of the LVT) and less gate area. 6 fingers of 10 um.
Body on the anode: own p-well in a deep n-well on vout.} 540 -200 0 0 0.2 0.2 {}
C {capa.sym} 650 0 0 0 {name=Cj1 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 650 -30 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 650 30 0 1 {name=l6 lab=vout}
T {estimated p-well to deep n-well junction,
120 um2 and 60 um of p-well
at 0.5 V reverse, ss. The kit's pw2dn diode stops
the transient (timestep too small), so it is a capacitor.} 670 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=n1}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=n1}
T {as M1} 1040 -60 0 0 0.2 0.2 {}
C {capa.sym} 1150 0 0 0 {name=Cj2 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 1150 -30 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 1150 30 0 1 {name=l12 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M3 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=n3}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=n2}
T {as M1} 1540 -60 0 0 0.2 0.2 {}
C {capa.sym} 1650 0 0 0 {name=Cj3 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 1650 -30 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 1650 30 0 1 {name=l18 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M4 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=n3}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=n3}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=n4}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=n3}
T {as M1} 2040 -60 0 0 0.2 0.2 {}
C {capa.sym} 2150 0 0 0 {name=Cj4 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 2150 -30 0 1 {name=l23 lab=n3}
C {lab_pin.sym} 2150 30 0 1 {name=l24 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=M5 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l25 lab=n4}
C {lab_pin.sym} 2480 0 0 0 {name=l26 lab=n4}
C {lab_pin.sym} 2520 30 0 1 {name=l27 lab=n5}
C {lab_pin.sym} 2520 0 0 1 {name=l28 lab=n4}
T {as M1} 2540 -60 0 0 0.2 0.2 {}
C {capa.sym} 2650 0 0 0 {name=Cj5 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 2650 -30 0 1 {name=l29 lab=n4}
C {lab_pin.sym} 2650 30 0 1 {name=l30 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M6 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l31 lab=n5}
C {lab_pin.sym} 2980 0 0 0 {name=l32 lab=n5}
C {lab_pin.sym} 3020 30 0 1 {name=l33 lab=n6}
C {lab_pin.sym} 3020 0 0 1 {name=l34 lab=n5}
T {as M1} 3040 -60 0 0 0.2 0.2 {}
C {capa.sym} 3150 0 0 0 {name=Cj6 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 3150 -30 0 1 {name=l35 lab=n5}
C {lab_pin.sym} 3150 30 0 1 {name=l36 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 0 0 0 {name=M7 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l37 lab=n6}
C {lab_pin.sym} 3480 0 0 0 {name=l38 lab=n6}
C {lab_pin.sym} 3520 30 0 1 {name=l39 lab=n7}
C {lab_pin.sym} 3520 0 0 1 {name=l40 lab=n6}
T {as M1} 3540 -60 0 0 0.2 0.2 {}
C {capa.sym} 3650 0 0 0 {name=Cj7 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 3650 -30 0 1 {name=l41 lab=n6}
C {lab_pin.sym} 3650 30 0 1 {name=l42 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 0 0 0 {name=M8 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l43 lab=n7}
C {lab_pin.sym} 3980 0 0 0 {name=l44 lab=n7}
C {lab_pin.sym} 4020 30 0 1 {name=l45 lab=n8}
C {lab_pin.sym} 4020 0 0 1 {name=l46 lab=n7}
T {as M1} 4040 -60 0 0 0.2 0.2 {}
C {capa.sym} 4150 0 0 0 {name=Cj8 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 4150 -30 0 1 {name=l47 lab=n7}
C {lab_pin.sym} 4150 30 0 1 {name=l48 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 0 0 0 {name=M9 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l49 lab=n8}
C {lab_pin.sym} 4480 0 0 0 {name=l50 lab=n8}
C {lab_pin.sym} 4520 30 0 1 {name=l51 lab=vout}
C {lab_pin.sym} 4520 0 0 1 {name=l52 lab=n8}
T {as M1} 4540 -60 0 0 0.2 0.2 {}
C {capa.sym} 4650 0 0 0 {name=Cj9 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 4650 -30 0 1 {name=l53 lab=n8}
C {lab_pin.sym} 4650 30 0 1 {name=l54 lab=vout}
T {PUMP CAPACITORS AND ESTIMATED LOADS} 0 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 300 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 270 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 750 330 0 1 {name=l56 lab=g1}
C {capa.sym} 850 300 0 0 {name=Cb1 m=1 value=20f footprint=1206 device="bottom plate load" lvs_ignore=open}
C {lab_pin.sym} 850 270 0 1 {name=l57 lab=g1}
C {lab_pin.sym} 850 330 0 1 {name=l58 lab=vss}
C {capa.sym} 950 300 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 950 270 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 950 330 0 1 {name=l60 lab=vss}
T {30 x 30 um is the largest plate the kit's generator draws:
1.8 pF nominal. A pump node keeps about 88 % of the gate swing.} 730 360 0 0 0.2 0.2 {}
T {estimated metal3 bottom plate to substrate,
900 um2 and 120 um at the maximum corner} 830 440 0 0 0.15 0.15 {}
T {estimated wire load
of the pump node} 930 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 300 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1250 270 0 1 {name=l61 lab=n2}
C {lab_pin.sym} 1250 330 0 1 {name=l62 lab=g2}
C {capa.sym} 1350 300 0 0 {name=Cb2 m=1 value=20f footprint=1206 device="bottom plate load" lvs_ignore=open}
C {lab_pin.sym} 1350 270 0 1 {name=l63 lab=g2}
C {lab_pin.sym} 1350 330 0 1 {name=l64 lab=vss}
C {capa.sym} 1450 300 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1450 270 0 1 {name=l65 lab=n2}
C {lab_pin.sym} 1450 330 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 300 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1750 270 0 1 {name=l67 lab=n3}
C {lab_pin.sym} 1750 330 0 1 {name=l68 lab=g3}
C {capa.sym} 1850 300 0 0 {name=Cb3 m=1 value=20f footprint=1206 device="bottom plate load" lvs_ignore=open}
C {lab_pin.sym} 1850 270 0 1 {name=l69 lab=g3}
C {lab_pin.sym} 1850 330 0 1 {name=l70 lab=vss}
C {capa.sym} 1950 300 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1950 270 0 1 {name=l71 lab=n3}
C {lab_pin.sym} 1950 330 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 300 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2250 270 0 1 {name=l73 lab=n4}
C {lab_pin.sym} 2250 330 0 1 {name=l74 lab=g4}
C {capa.sym} 2350 300 0 0 {name=Cb4 m=1 value=20f footprint=1206 device="bottom plate load" lvs_ignore=open}
C {lab_pin.sym} 2350 270 0 1 {name=l75 lab=g4}
C {lab_pin.sym} 2350 330 0 1 {name=l76 lab=vss}
C {capa.sym} 2450 300 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2450 270 0 1 {name=l77 lab=n4}
C {lab_pin.sym} 2450 330 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 300 0 0 {name=C5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2750 270 0 1 {name=l79 lab=n5}
C {lab_pin.sym} 2750 330 0 1 {name=l80 lab=g1}
C {capa.sym} 2850 300 0 0 {name=Cb5 m=1 value=20f footprint=1206 device="bottom plate load" lvs_ignore=open}
C {lab_pin.sym} 2850 270 0 1 {name=l81 lab=g1}
C {lab_pin.sym} 2850 330 0 1 {name=l82 lab=vss}
C {capa.sym} 2950 300 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2950 270 0 1 {name=l83 lab=n5}
C {lab_pin.sym} 2950 330 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 300 0 0 {name=C6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3250 270 0 1 {name=l85 lab=n6}
C {lab_pin.sym} 3250 330 0 1 {name=l86 lab=g2}
C {capa.sym} 3350 300 0 0 {name=Cb6 m=1 value=20f footprint=1206 device="bottom plate load" lvs_ignore=open}
C {lab_pin.sym} 3350 270 0 1 {name=l87 lab=g2}
C {lab_pin.sym} 3350 330 0 1 {name=l88 lab=vss}
C {capa.sym} 3450 300 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3450 270 0 1 {name=l89 lab=n6}
C {lab_pin.sym} 3450 330 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 300 0 0 {name=C7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3750 270 0 1 {name=l91 lab=n7}
C {lab_pin.sym} 3750 330 0 1 {name=l92 lab=g3}
C {capa.sym} 3850 300 0 0 {name=Cb7 m=1 value=20f footprint=1206 device="bottom plate load" lvs_ignore=open}
C {lab_pin.sym} 3850 270 0 1 {name=l93 lab=g3}
C {lab_pin.sym} 3850 330 0 1 {name=l94 lab=vss}
C {capa.sym} 3950 300 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 3950 270 0 1 {name=l95 lab=n7}
C {lab_pin.sym} 3950 330 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4250 300 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4250 270 0 1 {name=l97 lab=n8}
C {lab_pin.sym} 4250 330 0 1 {name=l98 lab=g4}
C {capa.sym} 4350 300 0 0 {name=Cb8 m=1 value=20f footprint=1206 device="bottom plate load" lvs_ignore=open}
C {lab_pin.sym} 4350 270 0 1 {name=l99 lab=g4}
C {lab_pin.sym} 4350 330 0 1 {name=l100 lab=vss}
C {capa.sym} 4450 300 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 4450 270 0 1 {name=l101 lab=n8}
C {lab_pin.sym} 4450 330 0 1 {name=l102 lab=vss}
C {capa.sym} 0 300 0 0 {name=Cdnw m=1 value=200f footprint=1206 device="deep n-well junction" lvs_ignore=open}
C {lab_pin.sym} 0 270 0 0 {name=l103 lab=vout}
C {lab_pin.sym} 0 330 0 0 {name=l104 lab=vss}
T {estimated deep n-well to substrate junction
under the nine p-wells, 1500 um2 at 1 V} 20 320 0 0 0.15 0.15 {}
