v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=biasn}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ready}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MA1 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Native stack A (3 in series, W = 4 um, common gate) sets the reference current at zero VGS, about 77 nA at tt. That current against the gate area on vref lets vref settle within about 3 us at ss, 0 C.} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=MA2 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=a2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {Native stack A (3 in series, W = 4 um, common gate) sets the reference current at zero VGS, about 77 nA at tt. That current against the gate area on vref lets vref settle within about 3 us at ss, 0 C.} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 0 0 0 {name=MA3 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=a2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vref}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {Native stack A (3 in series, W = 4 um, common gate) sets the reference current at zero VGS, about 77 nA at tt. That current against the gate area on vref lets vref settle within about 3 us at ss, 0 C.} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 800 0 0 {name=MB1 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=bias}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=vref}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=b1}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 50 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 800 0 0 {name=MB2 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=b1}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=vref}
C {lab_pin.sym} 420 830 0 1 {name=l103 lab=b2}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 450 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 800 0 0 {name=MB3 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=b2}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=vref}
C {lab_pin.sym} 820 830 0 1 {name=l107 lab=b3}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 850 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 800 0 0 {name=MB4 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=b3}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=vref}
C {lab_pin.sym} 1220 830 0 1 {name=l111 lab=b4}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 1250 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 800 0 0 {name=MB5 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l113 lab=b4}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=vref}
C {lab_pin.sym} 1620 830 0 1 {name=l115 lab=b5}
C {lab_pin.sym} 1620 800 0 1 {name=l116 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 1650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 800 0 0 {name=MB6 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l117 lab=b5}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=vref}
C {lab_pin.sym} 2020 830 0 1 {name=l119 lab=b6}
C {lab_pin.sym} 2020 800 0 1 {name=l120 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 2050 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1000 0 0 {name=MB7 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=b6}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=vref}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=b7}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 50 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1000 0 0 {name=MB8 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=b7}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=vref}
C {lab_pin.sym} 420 1030 0 1 {name=l127 lab=b8}
C {lab_pin.sym} 420 1000 0 1 {name=l128 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1000 0 0 {name=MB9 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=b8}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=vref}
C {lab_pin.sym} 820 1030 0 1 {name=l131 lab=b9}
C {lab_pin.sym} 820 1000 0 1 {name=l132 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1000 0 0 {name=MB10 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l133 lab=b9}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=vref}
C {lab_pin.sym} 1220 1030 0 1 {name=l135 lab=b10}
C {lab_pin.sym} 1220 1000 0 1 {name=l136 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 1250 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 1000 0 0 {name=MB11 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l137 lab=b10}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=vref}
C {lab_pin.sym} 1620 1030 0 1 {name=l139 lab=b11}
C {lab_pin.sym} 1620 1000 0 1 {name=l140 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 1650 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 1000 0 0 {name=MB12 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l141 lab=b11}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=vref}
C {lab_pin.sym} 2020 1030 0 1 {name=l143 lab=vref}
C {lab_pin.sym} 2020 1000 0 1 {name=l144 lab=vss}
T {Native stack B (12 in series, W = 1 um), about 3.7 nA at tt. It adds little gate area on vref and biases the settle detector through MP1.} 2050 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MD1 L=0.5 W=0.42 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l501 lab=vref}
C {lab_pin.sym} -20 1600 0 0 {name=l502 lab=vref}
C {lab_pin.sym} 20 1630 0 1 {name=l503 lab=d1}
C {lab_pin.sym} 20 1600 0 1 {name=l504 lab=vss}
T {Diode string, one of three in series (24 in parallel, W = 0.42 um, L = 0.5 um). The kit scales each corner shift by the device's own W and L, and fingers this narrow and short move about 1.9 times the LVT step, close to the native stacks, so vref holds within about 2 % at fs and sf. The strings give the area that mismatch needs, and the count of 24 sets the temperature drift.} 50 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MD2 L=0.5 W=0.42 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l505 lab=d1}
C {lab_pin.sym} 1580 0 0 0 {name=l506 lab=vref}
C {lab_pin.sym} 1620 30 0 1 {name=l507 lab=d2}
C {lab_pin.sym} 1620 0 0 1 {name=l508 lab=vss}
T {Diode string, one of three in series (24 in parallel, W = 0.42 um, L = 0.5 um). The kit scales each corner shift by the device's own W and L, and fingers this narrow and short move about 1.9 times the LVT step, close to the native stacks, so vref holds within about 2 % at fs and sf. The strings give the area that mismatch needs, and the count of 24 sets the temperature drift.} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MD3 L=0.5 W=0.42 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l509 lab=d2}
C {lab_pin.sym} 1980 0 0 0 {name=l510 lab=vref}
C {lab_pin.sym} 2020 30 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l512 lab=vss}
T {Diode string, one of three in series (24 in parallel, W = 0.42 um, L = 0.5 um). The kit scales each corner shift by the device's own W and L, and fingers this narrow and short move about 1.9 times the LVT step, close to the native stacks, so vref holds within about 2 % at fs and sf. The strings give the area that mismatch needs, and the count of 24 sets the temperature drift.} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MP1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=l197 lab=bias}
C {lab_pin.sym} 380 1600 0 0 {name=l198 lab=bias}
C {lab_pin.sym} 420 1570 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 420 1600 0 1 {name=l200 lab=vdd}
T {Diode on stack B, the unit that MP2 and MP3 copy.} 450 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MP2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l201 lab=detect}
C {lab_pin.sym} 780 1600 0 0 {name=l202 lab=bias}
C {lab_pin.sym} 820 1570 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 820 1600 0 1 {name=l204 lab=vdd}
T {Detector source, one copy of the stack B current.} 850 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l513 lab=detect}
C {lab_pin.sym} 1180 1600 0 0 {name=l514 lab=vref}
C {lab_pin.sym} 1220 1630 0 1 {name=l515 lab=e1}
C {lab_pin.sym} 1220 1600 0 1 {name=l516 lab=vss}
T {Detector sink, three strings of the vref diode. At the settled vref it draws about 1.9 times the stack B current, so detect falls once vref is near its final value.} 1250 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN2B L=0.5 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l517 lab=e1}
C {lab_pin.sym} -20 200 0 0 {name=l518 lab=vref}
C {lab_pin.sym} 20 230 0 1 {name=l519 lab=e2}
C {lab_pin.sym} 20 200 0 1 {name=l520 lab=vss}
T {Detector sink, three strings of the vref diode. At the settled vref it draws about 1.9 times the stack B current, so detect falls once vref is near its final value.} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MN2C L=0.5 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l521 lab=e2}
C {lab_pin.sym} 380 200 0 0 {name=l522 lab=vref}
C {lab_pin.sym} 420 230 0 1 {name=l523 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l524 lab=vss}
T {Detector sink, three strings of the vref diode. At the settled vref it draws about 1.9 times the stack B current, so detect falls once vref is near its final value.} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1600 0 0 {name=MN13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l209 lab=detect}
C {lab_pin.sym} 1580 1600 0 0 {name=l210 lab=detect}
C {lab_pin.sym} 1620 1630 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l212 lab=vss}
T {Clamps detect near one VGS, so it swings only about 0.1 V and settles quickly at nA.} 1650 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1600 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l213 lab=delay}
C {lab_pin.sym} 1980 1600 0 0 {name=l214 lab=detect}
C {lab_pin.sym} 2020 1630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2020 1600 0 1 {name=l216 lab=vss}
T {Clears the delay node while vref is low. Two copies of the clamp current win against MP3.} 2050 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MP3 L=2 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l217 lab=delay}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=bias}
C {lab_pin.sym} 20 1770 0 1 {name=l219 lab=dmid}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=vdd}
T {Charges the delay node with three stack B currents, so the ready delay follows the settling time of vref over the corners.} 50 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MP15 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l221 lab=dmid}
C {lab_pin.sym} 380 1800 0 0 {name=l222 lab=dbias}
C {lab_pin.sym} 420 1770 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l224 lab=vdd}
T {Series limit on the delay current, a copy of the bias string current. It is larger than the stack B current once the string has settled, and holds the delay while the string still charges after a fast vdd step.} 450 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MP11 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l225 lab=dbias}
C {lab_pin.sym} 780 1800 0 0 {name=l226 lab=dbias}
C {lab_pin.sym} 820 1770 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l228 lab=vdd}
T {Diode for the series limit.} 850 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MN14 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l229 lab=dbias}
C {lab_pin.sym} 1180 1800 0 0 {name=l230 lab=biasn}
C {lab_pin.sym} 1220 1830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l232 lab=vss}
T {Copy of the bias string diode for the series limit, a quarter of a unit (L = 8 um).} 1250 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MC2 L=0.4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l234 lab=delay}
C {lab_pin.sym} 1620 1830 0 1 {name=l235a lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l235b lab=vss}
T {Delay capacitor, about 4 fF. It keeps the delay node low while vdd ramps, before detect has current. A PMOS with its well, source and drain on vss stays in accumulation over the node's swing, so its capacitance is nearly constant.} 1650 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MP9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l235 lab=supply}
C {lab_pin.sym} 1980 1800 0 0 {name=l236 lab=vrefc}
C {lab_pin.sym} 2020 1770 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l238 lab=vdd}
T {Supply detector, the L of the comparator pair at eight times its current density. It conducts the MN12 current once vdd is about one PMOS VSG above vref, about 0.67 V at tt and 0.8 V at slow_cold, where the comparator has the headroom to decide. Its gate sits on vrefc, a copy of vref, because its gate-to-source capacitance coupled a fast vdd ramp into vref (16 mV for 0.6 V in 3 us at ss, 0 C).} 2050 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MN12 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l239 lab=supply}
C {lab_pin.sym} -20 2000 0 0 {name=l240 lab=biasn}
C {lab_pin.sym} 20 2030 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l242 lab=vss}
T {Supply detector load, one unit of the bias string diode.} 50 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=MP10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2030 0 1 {name=l243 lab=supplyb}
C {lab_pin.sym} 380 2000 0 0 {name=l244 lab=supply}
C {lab_pin.sym} 420 1970 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 420 2000 0 1 {name=l246 lab=vdd}
T {Inverter for the supply detector, minimum size.} 450 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2000 0 0 {name=MN11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l247 lab=supplyb}
C {lab_pin.sym} 780 2000 0 0 {name=l248 lab=supply}
C {lab_pin.sym} 820 2030 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 820 2000 0 1 {name=l250 lab=vss}
T {Inverter for the supply detector, minimum size.} 850 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2000 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l251 lab=delay}
C {lab_pin.sym} 1180 2000 0 0 {name=l252 lab=supplyb}
C {lab_pin.sym} 1220 2030 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 1220 2000 0 1 {name=l254 lab=vss}
T {Clears the delay node while vdd is too low for the stacks.} 1250 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2000 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2030 0 1 {name=l255 lab=delayb}
C {lab_pin.sym} 1580 2000 0 0 {name=l256 lab=delay}
C {lab_pin.sym} 1620 1970 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1620 2000 0 1 {name=l258 lab=vdd}
T {Inverter on the slow delay node. A short gate couples little of the vdd ramp into the delay node.} 1650 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2000 0 0 {name=MN5 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l259 lab=delayb}
C {lab_pin.sym} 1980 2000 0 0 {name=l260 lab=delay}
C {lab_pin.sym} 2020 2030 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 2020 2000 0 1 {name=l262 lab=vss}
T {Inverter on the slow delay node. Long L limits its crossing current.} 2050 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l263 lab=ready}
C {lab_pin.sym} -20 2200 0 0 {name=l264 lab=delayb}
C {lab_pin.sym} 20 2170 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l266 lab=vdd}
T {Ready output inverter, minimum width.} 50 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2200 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l267 lab=ready}
C {lab_pin.sym} 380 2200 0 0 {name=l268 lab=delayb}
C {lab_pin.sym} 420 2230 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 420 2200 0 1 {name=l270 lab=vss}
T {Ready output inverter, minimum width.} 450 2140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3000 0 0 {name=MC1S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l701 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l702 lab=vrefc}
C {lab_pin.sym} 20 3030 0 1 {name=l703 lab=c1}
C {lab_pin.sym} 20 3000 0 1 {name=l704 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 50 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 3000 0 0 {name=MC2S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l705 lab=c1}
C {lab_pin.sym} 380 3000 0 0 {name=l706 lab=vrefc}
C {lab_pin.sym} 420 3030 0 1 {name=l707 lab=c2}
C {lab_pin.sym} 420 3000 0 1 {name=l708 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 450 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 3000 0 0 {name=MC3S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l709 lab=c2}
C {lab_pin.sym} 780 3000 0 0 {name=l710 lab=vrefc}
C {lab_pin.sym} 820 3030 0 1 {name=l711 lab=c3}
C {lab_pin.sym} 820 3000 0 1 {name=l712 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 850 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 3000 0 0 {name=MC4S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l713 lab=c3}
C {lab_pin.sym} 1180 3000 0 0 {name=l714 lab=vrefc}
C {lab_pin.sym} 1220 3030 0 1 {name=l715 lab=c4}
C {lab_pin.sym} 1220 3000 0 1 {name=l716 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 1250 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 3000 0 0 {name=MC5S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l717 lab=c4}
C {lab_pin.sym} 1580 3000 0 0 {name=l718 lab=vrefc}
C {lab_pin.sym} 1620 3030 0 1 {name=l719 lab=c5}
C {lab_pin.sym} 1620 3000 0 1 {name=l720 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 1650 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 3000 0 0 {name=MC6S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l721 lab=c5}
C {lab_pin.sym} 1980 3000 0 0 {name=l722 lab=vrefc}
C {lab_pin.sym} 2020 3030 0 1 {name=l723 lab=c6}
C {lab_pin.sym} 2020 3000 0 1 {name=l724 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 2050 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3200 0 0 {name=MC7S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l725 lab=c6}
C {lab_pin.sym} -20 3200 0 0 {name=l726 lab=vrefc}
C {lab_pin.sym} 20 3230 0 1 {name=l727 lab=c7}
C {lab_pin.sym} 20 3200 0 1 {name=l728 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 50 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 3200 0 0 {name=MC8S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 3170 0 1 {name=l729 lab=c7}
C {lab_pin.sym} 380 3200 0 0 {name=l730 lab=vrefc}
C {lab_pin.sym} 420 3230 0 1 {name=l731 lab=c8}
C {lab_pin.sym} 420 3200 0 1 {name=l732 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 450 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 3200 0 0 {name=MC9S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l733 lab=c8}
C {lab_pin.sym} 780 3200 0 0 {name=l734 lab=vrefc}
C {lab_pin.sym} 820 3230 0 1 {name=l735 lab=c9}
C {lab_pin.sym} 820 3200 0 1 {name=l736 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 850 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 3200 0 0 {name=MC10S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l737 lab=c9}
C {lab_pin.sym} 1180 3200 0 0 {name=l738 lab=vrefc}
C {lab_pin.sym} 1220 3230 0 1 {name=l739 lab=c10}
C {lab_pin.sym} 1220 3200 0 1 {name=l740 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 1250 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 3200 0 0 {name=MC11S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 1 {name=l741 lab=c10}
C {lab_pin.sym} 1580 3200 0 0 {name=l742 lab=vrefc}
C {lab_pin.sym} 1620 3230 0 1 {name=l743 lab=c11}
C {lab_pin.sym} 1620 3200 0 1 {name=l744 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 1650 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 3200 0 0 {name=MC12S L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 1 {name=l745 lab=c11}
C {lab_pin.sym} 1980 3200 0 0 {name=l746 lab=vrefc}
C {lab_pin.sym} 2020 3230 0 1 {name=l747 lab=vrefc}
C {lab_pin.sym} 2020 3200 0 1 {name=l748 lab=vss}
T {Native stack C (12 in series, W = 1 um), a copy of stack B that makes vrefc, the supply detector's own copy of vref.} 2050 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3400 0 0 {name=MDC1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l749 lab=vrefc}
C {lab_pin.sym} -20 3400 0 0 {name=l750 lab=vrefc}
C {lab_pin.sym} 20 3430 0 1 {name=l751 lab=dc1}
C {lab_pin.sym} 20 3400 0 1 {name=l752 lab=vss}
T {Diode string for vrefc, one string of the vref diode.} 50 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3400 0 0 {name=MDC2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3370 0 1 {name=l753 lab=dc1}
C {lab_pin.sym} 380 3400 0 0 {name=l754 lab=vrefc}
C {lab_pin.sym} 420 3430 0 1 {name=l755 lab=dc2}
C {lab_pin.sym} 420 3400 0 1 {name=l756 lab=vss}
T {Diode string for vrefc, one string of the vref diode.} 450 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3400 0 0 {name=MDC3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3370 0 1 {name=l757 lab=dc2}
C {lab_pin.sym} 780 3400 0 0 {name=l758 lab=vrefc}
C {lab_pin.sym} 820 3430 0 1 {name=l759 lab=vss}
C {lab_pin.sym} 820 3400 0 1 {name=l760 lab=vss}
T {Diode string for vrefc, one string of the vref diode.} 850 3340 0 0 0.2 0.2 {}
