v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=d1}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=d2}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=d3}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=d4}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=g1}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=g2}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=g3}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=g4}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
T {RING DEVICES} -100 -200 0 0 0.40 0.40 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -100 0 0 {name=M1 L=0.9 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -100 0 0 {name=M2 L=0.9 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -100 0 0 {name=M3 L=0.9 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l9 lab=d3}
C {lab_pin.sym} 780 -100 0 0 {name=l10 lab=g3}
C {lab_pin.sym} 820 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 -100 0 0 {name=M4 L=0.9 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l13 lab=d4}
C {lab_pin.sym} 1180 -100 0 0 {name=l14 lab=g4}
C {lab_pin.sym} 1220 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l16 lab=vss}
T {L = 0.9 um stays in the bin with Vth near 0 V and keeps gds
low against quadrature. W = 36 um in 2 um fingers: the gate swing
into the real pump sets the rise time and the 150 mV start, so W
was raised until 0.9 V came within 3.6 us at slow_cold and 200 mV.
Settled, a stage draws about 74 uA at tt and 200 mV (171 uA before
it oscillates), which the input power allows.} 1500 -160 0 0 0.20 0.20 {}
T {QUADRATURE DAMPING} -100 100 0 0 0.40 0.40 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R1 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 0 280 0 1 {name=l18 lab=d3}
C {lab_pin.sym} -20 250 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R2 W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 1 {name=l20 lab=d2}
C {lab_pin.sym} 300 280 0 1 {name=l21 lab=d4}
C {lab_pin.sym} 280 250 0 0 {name=l22 lab=vss}
T {About 2 kohm (5.7 squares of 1.41 um poly). Drains two stages
apart are in phase in the wanted mode and carry no current. In
quadrature they are in antiphase, and each drain sees 1 kohm, far
below its tank resistance. 10 kohm let quadrature win at ff, 70 C
and 250 mV.} 450 200 0 0 0.20 0.20 {}
T {IN-PHASE DAMPING} -100 400 0 0 0.40 0.40 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 550 0 0 {name=C1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 520 0 1 {name=l23 lab=d1}
C {lab_pin.sym} 0 580 0 1 {name=l24 lab=star}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 550 0 0 {name=C2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 520 0 1 {name=l25 lab=d2}
C {lab_pin.sym} 200 580 0 1 {name=l26 lab=star}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 550 0 0 {name=C3 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 520 0 1 {name=l27 lab=d3}
C {lab_pin.sym} 400 580 0 1 {name=l28 lab=star}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 550 0 0 {name=C4 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 520 0 1 {name=l29 lab=d4}
C {lab_pin.sym} 600 580 0 1 {name=l30 lab=star}
C {sky130_fd_pr/res_high_po.sym} 800 550 0 0 {name=R3 W=0.69 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 520 0 1 {name=l31 lab=star}
C {lab_pin.sym} 800 580 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 780 550 0 0 {name=l33 lab=vss}
T {Four 0.1 pF caps from the drains to one star node, and one
resistor of 4.3 kohm from the star to vss. The drain
currents sum to zero in antiphase and in quadrature, so only
the in-phase mode drives current through R3. Resistors from
each drain to a bypassed star would load the wanted mode,
because the star sits at AC ground. The caps are small
because drain capacitance limits the gate-to-drain swing ratio.
Bottom plates on the star.} 950 480 0 0 0.20 0.20 {}
T {START-UP KICK} -100 700 0 0 0.40 0.40 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=C5 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 820 0 1 {name=l34 lab=g1}
C {lab_pin.sym} 0 880 0 1 {name=l35 lab=vin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 850 0 0 {name=C6 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 820 0 1 {name=l36 lab=g3}
C {lab_pin.sym} 200 880 0 1 {name=l37 lab=vin}
T {0.1 pF from vin to g1 and g3 only turns the input step into an
antiphase kick. Larger caps lower the frequency and slow the
start-up more than the kick gains. Bottom plates on vin.} 350 800 0 0 0.20 0.20 {}
