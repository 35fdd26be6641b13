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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=n1}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=n1}
T {as M1} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M3 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=n3}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=n2}
T {as M1} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M4 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=n3}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=n3}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=n4}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=n3}
T {as M1} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=M5 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l25 lab=n4}
C {lab_pin.sym} 2480 0 0 0 {name=l26 lab=n4}
C {lab_pin.sym} 2520 30 0 1 {name=l27 lab=n5}
C {lab_pin.sym} 2520 0 0 1 {name=l28 lab=n4}
T {as M1} 2540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M6 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l31 lab=n5}
C {lab_pin.sym} 2980 0 0 0 {name=l32 lab=n5}
C {lab_pin.sym} 3020 30 0 1 {name=l33 lab=n6}
C {lab_pin.sym} 3020 0 0 1 {name=l34 lab=n5}
T {as M1} 3040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 0 0 0 {name=M7 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l37 lab=n6}
C {lab_pin.sym} 3480 0 0 0 {name=l38 lab=n6}
C {lab_pin.sym} 3520 30 0 1 {name=l39 lab=n7}
C {lab_pin.sym} 3520 0 0 1 {name=l40 lab=n6}
T {as M1} 3540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 0 0 0 {name=M8 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l43 lab=n7}
C {lab_pin.sym} 3980 0 0 0 {name=l44 lab=n7}
C {lab_pin.sym} 4020 30 0 1 {name=l45 lab=n8}
C {lab_pin.sym} 4020 0 0 1 {name=l46 lab=n7}
T {as M1} 4040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 0 0 0 {name=M9 L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l49 lab=n8}
C {lab_pin.sym} 4480 0 0 0 {name=l50 lab=n8}
C {lab_pin.sym} 4520 30 0 1 {name=l51 lab=vout}
C {lab_pin.sym} 4520 0 0 1 {name=l52 lab=n8}
T {as M1} 4540 -60 0 0 0.2 0.2 {}
T {PUMP CAPACITORS} 0 170 0 0 0.4 0.4 {}
T {Wire, bottom-plate and well loads come from the extracted layout.} 0 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 300 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 270 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 750 330 0 1 {name=l56 lab=g1}
T {30 x 30 um is the largest plate the kit's generator draws:
1.8 pF nominal. A pump node keeps about 88 % of the gate swing.} 730 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 300 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1250 270 0 1 {name=l61 lab=n2}
C {lab_pin.sym} 1250 330 0 1 {name=l62 lab=g2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 300 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1750 270 0 1 {name=l67 lab=n3}
C {lab_pin.sym} 1750 330 0 1 {name=l68 lab=g3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 300 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2250 270 0 1 {name=l73 lab=n4}
C {lab_pin.sym} 2250 330 0 1 {name=l74 lab=g4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 300 0 0 {name=C5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2750 270 0 1 {name=l79 lab=n5}
C {lab_pin.sym} 2750 330 0 1 {name=l80 lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 300 0 0 {name=C6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3250 270 0 1 {name=l85 lab=n6}
C {lab_pin.sym} 3250 330 0 1 {name=l86 lab=g2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 300 0 0 {name=C7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3750 270 0 1 {name=l91 lab=n7}
C {lab_pin.sym} 3750 330 0 1 {name=l92 lab=g3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4250 300 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4250 270 0 1 {name=l97 lab=n8}
C {lab_pin.sym} 4250 330 0 1 {name=l98 lab=g4}
