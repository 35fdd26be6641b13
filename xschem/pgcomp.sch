v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vin_ref}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ready}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=pg}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=tap1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {Divider unit 1 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=tap2}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=tap1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
T {Divider unit 2 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=tap3}
C {lab_pin.sym} 800 30 0 1 {name=l8 lab=tap2}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
T {Divider unit 3 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R4 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l10 lab=tap4}
C {lab_pin.sym} 1200 30 0 1 {name=l11 lab=tap3}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=vss}
T {Divider unit 4 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R5 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l13 lab=tap5}
C {lab_pin.sym} 1600 30 0 1 {name=l14 lab=tap4}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=vss}
T {Divider unit 5 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R6 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l16 lab=tap6}
C {lab_pin.sym} 2000 30 0 1 {name=l17 lab=tap5}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=vss}
T {Divider unit 6 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R7 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l19 lab=tap7}
C {lab_pin.sym} 0 230 0 1 {name=l20 lab=tap6}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=vss}
T {Divider unit 7 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R8 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l22 lab=tap8}
C {lab_pin.sym} 400 230 0 1 {name=l23 lab=tap7}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=vss}
T {Divider unit 8 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R9 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=tap9}
C {lab_pin.sym} 800 230 0 1 {name=l26 lab=tap8}
C {lab_pin.sym} 780 200 0 0 {name=l27 lab=vss}
T {Divider unit 9 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 850 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R10 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l28 lab=tap10}
C {lab_pin.sym} 1200 230 0 1 {name=l29 lab=tap9}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=vss}
T {Divider unit 10 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 1250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R11 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l31 lab=tap11}
C {lab_pin.sym} 1600 230 0 1 {name=l32 lab=tap10}
C {lab_pin.sym} 1580 200 0 0 {name=l33 lab=vss}
T {Divider unit 11 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 1650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R12 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l34 lab=tap12}
C {lab_pin.sym} 2000 230 0 1 {name=l35 lab=tap11}
C {lab_pin.sym} 1980 200 0 0 {name=l36 lab=vss}
T {Divider unit 12 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 2050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R13 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l37 lab=tap13}
C {lab_pin.sym} 0 430 0 1 {name=l38 lab=tap12}
C {lab_pin.sym} -20 400 0 0 {name=l39 lab=vss}
T {Divider unit 13 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 50 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R14 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l40 lab=tap14}
C {lab_pin.sym} 400 430 0 1 {name=l41 lab=tap13}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=vss}
T {Divider unit 14 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R15 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 1 {name=l43 lab=tap15}
C {lab_pin.sym} 800 430 0 1 {name=l44 lab=tap14}
C {lab_pin.sym} 780 400 0 0 {name=l45 lab=vss}
T {Divider unit 15 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R16 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l46 lab=tap16}
C {lab_pin.sym} 1200 430 0 1 {name=l47 lab=tap15}
C {lab_pin.sym} 1180 400 0 0 {name=l48 lab=vss}
T {Divider unit 16 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 1250 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R17 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 1 {name=l49 lab=tap17}
C {lab_pin.sym} 1600 430 0 1 {name=l50 lab=tap16}
C {lab_pin.sym} 1580 400 0 0 {name=l51 lab=vss}
T {Divider unit 17 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 1650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R18 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 1 {name=l52 lab=tap18}
C {lab_pin.sym} 2000 430 0 1 {name=l53 lab=tap17}
C {lab_pin.sym} 1980 400 0 0 {name=l54 lab=vss}
T {Divider unit 18 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 2050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R19 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l55 lab=tap19}
C {lab_pin.sym} 0 630 0 1 {name=l56 lab=tap18}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=vss}
T {Divider unit 19 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R20 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l58 lab=tap20}
C {lab_pin.sym} 400 630 0 1 {name=l59 lab=tap19}
C {lab_pin.sym} 380 600 0 0 {name=l60 lab=vss}
T {Divider unit 20 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 450 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R21 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 1 {name=l61 lab=tap21}
C {lab_pin.sym} 800 630 0 1 {name=l62 lab=tap20}
C {lab_pin.sym} 780 600 0 0 {name=l63 lab=vss}
T {Divider unit 21 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 850 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R22 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l64 lab=tap22}
C {lab_pin.sym} 1200 630 0 1 {name=l65 lab=tap21}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=vss}
T {Divider unit 22 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 1250 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R23 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l67 lab=tap23}
C {lab_pin.sym} 1600 630 0 1 {name=l68 lab=tap22}
C {lab_pin.sym} 1580 600 0 0 {name=l69 lab=vss}
T {Divider unit 23 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 1650 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R24 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 1 {name=l70 lab=tap24}
C {lab_pin.sym} 2000 630 0 1 {name=l71 lab=tap23}
C {lab_pin.sym} 1980 600 0 0 {name=l72 lab=vss}
T {Divider unit 24 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 2050 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R25 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 0 830 0 1 {name=l74 lab=tap24}
C {lab_pin.sym} -20 800 0 0 {name=l75 lab=vss}
T {Divider unit 25 of 25, about 0.65 Mohm. Identical units set the ratio, and the string draws about 54 nA at 0.875 V.} 50 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 0 1030 0 1 {name=l92 lab=tap9}
T {Speed-up capacitor across the upper leg to the fall tap. Sized down from 15 x 15 um, which overcompensated the divider and lifted the taps by several percent for microseconds after a fast vdd step.} 50 940 0 0 0.2 0.2 {}
C {capa.sym} 400 1000 0 0 {name=CW1 m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 400 970 0 1 {name=l93 lab=tap9}
C {lab_pin.sym} 400 1030 0 1 {name=l94 lab=vss}
T {Estimated wire load, MIM bottom plate to substrate.} 450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1000 0 0 {name=MN1 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l95 lab=tap8}
C {lab_pin.sym} 780 1000 0 0 {name=l96 lab=pgb}
C {lab_pin.sym} 820 1030 0 1 {name=l97 lab=sense}
C {lab_pin.sym} 820 1000 0 1 {name=l98 lab=vss}
T {Selects tap 8 (rise threshold) while pg is low. Native device, so the switch stays on with its source at 0.3 V and only 0.7 V of gate drive. An LVT switch was nearly off there and left the input floating.} 850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1000 0 0 {name=MN2 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l99 lab=tap9}
C {lab_pin.sym} 1180 1000 0 0 {name=l100 lab=pgi}
C {lab_pin.sym} 1220 1030 0 1 {name=l101 lab=sense}
C {lab_pin.sym} 1220 1000 0 1 {name=l102 lab=vss}
T {Selects tap 9 while pg is high, which lowers the falling threshold by a factor 8/9.} 1250 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MP1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l103 lab=ibias}
C {lab_pin.sym} 1580 1000 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} 1620 970 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1620 1000 0 1 {name=l106 lab=vdd}
T {Bias diode, takes the sink current from the reference.} 1650 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MP2 L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 1980 1000 0 0 {name=l108 lab=ibias}
C {lab_pin.sym} 2020 970 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2020 1000 0 1 {name=l110 lab=vdd}
T {Tail source, 4 times the bias current. Short L keeps the bias node light so it settles within a few us.} 2050 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MP3 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l111 lab=left}
C {lab_pin.sym} -20 1200 0 0 {name=l112 lab=sense}
C {lab_pin.sym} 20 1170 0 1 {name=l113 lab=tail}
C {lab_pin.sym} 20 1200 0 1 {name=l114 lab=tail}
T {Input pair, PMOS for the 0.28 V input level, body on the tail for headroom. Its offset is small against that of the load mirror.} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MP4 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l115 lab=right}
C {lab_pin.sym} 380 1200 0 0 {name=l116 lab=vin_ref}
C {lab_pin.sym} 420 1170 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 420 1200 0 1 {name=l118 lab=tail}
T {Input pair, matched to MP3.} 450 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MN3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l119 lab=left}
C {lab_pin.sym} 780 1200 0 0 {name=l120 lab=right}
C {lab_pin.sym} 820 1230 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l122 lab=vss}
T {Mirror load, sinks the right current from the output node left. Area sets most of the offset, and a larger gate slows the mirror pole on the slow ramp.} 850 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MN4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l123 lab=right}
C {lab_pin.sym} 1180 1200 0 0 {name=l124 lab=right}
C {lab_pin.sym} 1220 1230 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l126 lab=vss}
T {Mirror diode, matched to MN3. One mirror instead of four keeps the offset near 3 mV at the input.} 1250 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=MP12 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1430 0 1 {name=l143 lab=limit}
C {lab_pin.sym} 780 1400 0 0 {name=l144 lab=ibias}
C {lab_pin.sym} 820 1370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 820 1400 0 1 {name=l146 lab=vdd}
T {Limits the output inverter to one bias current, so a slow crossing draws no crowbar current from vdd.} 850 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1400 0 0 {name=MP7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l147 lab=above}
C {lab_pin.sym} 1180 1400 0 0 {name=l148 lab=left}
C {lab_pin.sym} 1220 1370 0 1 {name=l149 lab=limit}
C {lab_pin.sym} 1220 1400 0 1 {name=l150 lab=vdd}
T {Current-starved inverter, minimum size.} 1250 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1400 0 0 {name=MN7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l151 lab=above}
C {lab_pin.sym} 1580 1400 0 0 {name=l152 lab=left}
C {lab_pin.sym} 1620 1430 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l154 lab=vss}
T {Current-starved inverter, minimum size.} 1650 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1400 0 0 {name=MP8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l155 lab=pgb}
C {lab_pin.sym} 1980 1400 0 0 {name=l156 lab=above}
C {lab_pin.sym} 2020 1370 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2020 1400 0 1 {name=l158 lab=vdd}
T {NAND of above and ready, minimum size.} 2050 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MP9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l159 lab=pgb}
C {lab_pin.sym} -20 1600 0 0 {name=l160 lab=ready}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l162 lab=vdd}
T {NAND of above and ready, minimum size.} 50 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MN8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l163 lab=pgb}
C {lab_pin.sym} 380 1600 0 0 {name=l164 lab=above}
C {lab_pin.sym} 420 1630 0 1 {name=l165 lab=stack}
C {lab_pin.sym} 420 1600 0 1 {name=l166 lab=vss}
T {NAND of above and ready, minimum size.} 450 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l167 lab=stack}
C {lab_pin.sym} 780 1600 0 0 {name=l168 lab=ready}
C {lab_pin.sym} 820 1630 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l170 lab=vss}
T {NAND of above and ready, minimum size.} 850 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MP10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l171 lab=pgi}
C {lab_pin.sym} 1180 1600 0 0 {name=l172 lab=pgb}
C {lab_pin.sym} 1220 1570 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1220 1600 0 1 {name=l174 lab=vdd}
T {Inverter for the tap select, minimum size.} 1250 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1600 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l175 lab=pgi}
C {lab_pin.sym} 1580 1600 0 0 {name=l176 lab=pgb}
C {lab_pin.sym} 1620 1630 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l178 lab=vss}
T {Inverter for the tap select, minimum size.} 1650 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1600 0 0 {name=MP11 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l179 lab=pg}
C {lab_pin.sym} 1980 1600 0 0 {name=l180 lab=pgb}
C {lab_pin.sym} 2020 1570 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2020 1600 0 1 {name=l182 lab=vdd}
T {Pad pull-up. Its current (about 0.45 uA at vout = 0.88 V, tt) is a compromise between the charge time of the 6 pF pad and receiver and the drop it causes in a resistive supply.} 2050 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MN11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l186 lab=pg}
C {lab_pin.sym} 380 1800 0 0 {name=l187 lab=pgb}
C {lab_pin.sym} 420 1830 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l189 lab=vss}
T {Pad pull-down, far stronger than the pull-up, holds pg low while ready is low.} 450 1740 0 0 0.2 0.2 {}
