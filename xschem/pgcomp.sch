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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=tap1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {Divider unit 1 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=tap2}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=tap1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
T {Divider unit 2 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=tap3}
C {lab_pin.sym} 800 30 0 1 {name=l8 lab=tap2}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
T {Divider unit 3 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R4 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l10 lab=tap4}
C {lab_pin.sym} 1200 30 0 1 {name=l11 lab=tap3}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=vss}
T {Divider unit 4 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R5 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l13 lab=tap5}
C {lab_pin.sym} 1600 30 0 1 {name=l14 lab=tap4}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=vss}
T {Divider unit 5 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R6 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l16 lab=tap6}
C {lab_pin.sym} 2000 30 0 1 {name=l17 lab=tap5}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=vss}
T {Divider unit 6 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R7 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l19 lab=tap7}
C {lab_pin.sym} 0 230 0 1 {name=l20 lab=tap6}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=vss}
T {Divider unit 7 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R8 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l22 lab=tap8}
C {lab_pin.sym} 400 230 0 1 {name=l23 lab=tap7}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=vss}
T {Divider unit 8 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R9 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=tap9}
C {lab_pin.sym} 800 230 0 1 {name=l26 lab=tap8}
C {lab_pin.sym} 780 200 0 0 {name=l27 lab=vss}
T {Divider unit 9 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 850 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R10 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l28 lab=tap10}
C {lab_pin.sym} 1200 230 0 1 {name=l29 lab=tap9}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=vss}
T {Divider unit 10 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R11 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l31 lab=tap11}
C {lab_pin.sym} 1600 230 0 1 {name=l32 lab=tap10}
C {lab_pin.sym} 1580 200 0 0 {name=l33 lab=vss}
T {Divider unit 11 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R12 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l34 lab=tap12}
C {lab_pin.sym} 2000 230 0 1 {name=l35 lab=tap11}
C {lab_pin.sym} 1980 200 0 0 {name=l36 lab=vss}
T {Divider unit 12 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 2050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R13 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l37 lab=tap13}
C {lab_pin.sym} 0 430 0 1 {name=l38 lab=tap12}
C {lab_pin.sym} -20 400 0 0 {name=l39 lab=vss}
T {Divider unit 13 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 50 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R14 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l40 lab=tap14}
C {lab_pin.sym} 400 430 0 1 {name=l41 lab=tap13}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=vss}
T {Divider unit 14 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R15 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 1 {name=l43 lab=tap15}
C {lab_pin.sym} 800 430 0 1 {name=l44 lab=tap14}
C {lab_pin.sym} 780 400 0 0 {name=l45 lab=vss}
T {Divider unit 15 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R16 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l46 lab=tap16}
C {lab_pin.sym} 1200 430 0 1 {name=l47 lab=tap15}
C {lab_pin.sym} 1180 400 0 0 {name=l48 lab=vss}
T {Divider unit 16 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1250 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R17 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 1 {name=l49 lab=tap17}
C {lab_pin.sym} 1600 430 0 1 {name=l50 lab=tap16}
C {lab_pin.sym} 1580 400 0 0 {name=l51 lab=vss}
T {Divider unit 17 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R18 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 1 {name=l52 lab=tap18}
C {lab_pin.sym} 2000 430 0 1 {name=l53 lab=tap17}
C {lab_pin.sym} 1980 400 0 0 {name=l54 lab=vss}
T {Divider unit 18 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 2050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R19 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l55 lab=tap19}
C {lab_pin.sym} 0 630 0 1 {name=l56 lab=tap18}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=vss}
T {Divider unit 19 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R20 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l58 lab=tap20}
C {lab_pin.sym} 400 630 0 1 {name=l59 lab=tap19}
C {lab_pin.sym} 380 600 0 0 {name=l60 lab=vss}
T {Divider unit 20 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 450 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R21 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 1 {name=l61 lab=tap21}
C {lab_pin.sym} 800 630 0 1 {name=l62 lab=tap20}
C {lab_pin.sym} 780 600 0 0 {name=l63 lab=vss}
T {Divider unit 21 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 850 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R22 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l64 lab=tap22}
C {lab_pin.sym} 1200 630 0 1 {name=l65 lab=tap21}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=vss}
T {Divider unit 22 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1250 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R23 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l67 lab=tap23}
C {lab_pin.sym} 1600 630 0 1 {name=l68 lab=tap22}
C {lab_pin.sym} 1580 600 0 0 {name=l69 lab=vss}
T {Divider unit 23 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1650 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R24 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 1 {name=l70 lab=tap24}
C {lab_pin.sym} 2000 630 0 1 {name=l71 lab=tap23}
C {lab_pin.sym} 1980 600 0 0 {name=l72 lab=vss}
T {Divider unit 24 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 2050 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R25 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l73 lab=tap25}
C {lab_pin.sym} 0 830 0 1 {name=l74 lab=tap24}
C {lab_pin.sym} -20 800 0 0 {name=l75 lab=vss}
T {Divider unit 25 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 50 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R26 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 1 {name=l76 lab=tap26}
C {lab_pin.sym} 400 830 0 1 {name=l77 lab=tap25}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=vss}
T {Divider unit 26 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 450 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=R27 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 1 {name=l79 lab=tap27}
C {lab_pin.sym} 800 830 0 1 {name=l80 lab=tap26}
C {lab_pin.sym} 780 800 0 0 {name=l81 lab=vss}
T {Divider unit 27 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 850 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R28 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 1 {name=l82 lab=tap28}
C {lab_pin.sym} 1200 830 0 1 {name=l83 lab=tap27}
C {lab_pin.sym} 1180 800 0 0 {name=l84 lab=vss}
T {Divider unit 28 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1250 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 800 0 0 {name=R29 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 770 0 1 {name=l85 lab=tap29}
C {lab_pin.sym} 1600 830 0 1 {name=l86 lab=tap28}
C {lab_pin.sym} 1580 800 0 0 {name=l87 lab=vss}
T {Divider unit 29 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=R30 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 0 1 {name=l88 lab=tap30}
C {lab_pin.sym} 2000 830 0 1 {name=l89 lab=tap29}
C {lab_pin.sym} 1980 800 0 0 {name=l90 lab=vss}
T {Divider unit 30 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 2050 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R31 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l91 lab=tap31}
C {lab_pin.sym} 0 1030 0 1 {name=l92 lab=tap30}
C {lab_pin.sym} -20 1000 0 0 {name=l93 lab=vss}
T {Divider unit 31 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 50 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=R32 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 1 {name=l94 lab=tap32}
C {lab_pin.sym} 400 1030 0 1 {name=l95 lab=tap31}
C {lab_pin.sym} 380 1000 0 0 {name=l96 lab=vss}
T {Divider unit 32 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=R33 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 970 0 1 {name=l97 lab=tap33}
C {lab_pin.sym} 800 1030 0 1 {name=l98 lab=tap32}
C {lab_pin.sym} 780 1000 0 0 {name=l99 lab=vss}
T {Divider unit 33 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=R34 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 1 {name=l100 lab=tap34}
C {lab_pin.sym} 1200 1030 0 1 {name=l101 lab=tap33}
C {lab_pin.sym} 1180 1000 0 0 {name=l102 lab=vss}
T {Divider unit 34 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1250 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=R35 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 970 0 1 {name=l103 lab=tap35}
C {lab_pin.sym} 1600 1030 0 1 {name=l104 lab=tap34}
C {lab_pin.sym} 1580 1000 0 0 {name=l105 lab=vss}
T {Divider unit 35 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1650 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=R36 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 0 1 {name=l106 lab=tap36}
C {lab_pin.sym} 2000 1030 0 1 {name=l107 lab=tap35}
C {lab_pin.sym} 1980 1000 0 0 {name=l108 lab=vss}
T {Divider unit 36 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 2050 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R37 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l109 lab=tap37}
C {lab_pin.sym} 0 1230 0 1 {name=l110 lab=tap36}
C {lab_pin.sym} -20 1200 0 0 {name=l111 lab=vss}
T {Divider unit 37 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R38 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 1 {name=l112 lab=tap38}
C {lab_pin.sym} 400 1230 0 1 {name=l113 lab=tap37}
C {lab_pin.sym} 380 1200 0 0 {name=l114 lab=vss}
T {Divider unit 38 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 450 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R39 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 1 {name=l115 lab=tap39}
C {lab_pin.sym} 800 1230 0 1 {name=l116 lab=tap38}
C {lab_pin.sym} 780 1200 0 0 {name=l117 lab=vss}
T {Divider unit 39 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 850 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R40 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l118 lab=tap40}
C {lab_pin.sym} 1200 1230 0 1 {name=l119 lab=tap39}
C {lab_pin.sym} 1180 1200 0 0 {name=l120 lab=vss}
T {Divider unit 40 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1250 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R41 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l121 lab=tap41}
C {lab_pin.sym} 1600 1230 0 1 {name=l122 lab=tap40}
C {lab_pin.sym} 1580 1200 0 0 {name=l123 lab=vss}
T {Divider unit 41 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1650 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R42 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l124 lab=tap42}
C {lab_pin.sym} 2000 1230 0 1 {name=l125 lab=tap41}
C {lab_pin.sym} 1980 1200 0 0 {name=l126 lab=vss}
T {Divider unit 42 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 2050 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R43 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=l127 lab=tap43}
C {lab_pin.sym} 0 1430 0 1 {name=l128 lab=tap42}
C {lab_pin.sym} -20 1400 0 0 {name=l129 lab=vss}
T {Divider unit 43 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 50 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=R44 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1370 0 1 {name=l130 lab=tap44}
C {lab_pin.sym} 400 1430 0 1 {name=l131 lab=tap43}
C {lab_pin.sym} 380 1400 0 0 {name=l132 lab=vss}
T {Divider unit 44 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 450 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1400 0 0 {name=R45 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1370 0 1 {name=l133 lab=tap45}
C {lab_pin.sym} 800 1430 0 1 {name=l134 lab=tap44}
C {lab_pin.sym} 780 1400 0 0 {name=l135 lab=vss}
T {Divider unit 45 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 850 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=R46 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l136 lab=tap46}
C {lab_pin.sym} 1200 1430 0 1 {name=l137 lab=tap45}
C {lab_pin.sym} 1180 1400 0 0 {name=l138 lab=vss}
T {Divider unit 46 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1250 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1400 0 0 {name=R47 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1370 0 1 {name=l139 lab=tap47}
C {lab_pin.sym} 1600 1430 0 1 {name=l140 lab=tap46}
C {lab_pin.sym} 1580 1400 0 0 {name=l141 lab=vss}
T {Divider unit 47 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 1650 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1400 0 0 {name=R48 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1370 0 1 {name=l142 lab=tap48}
C {lab_pin.sym} 2000 1430 0 1 {name=l143 lab=tap47}
C {lab_pin.sym} 1980 1400 0 0 {name=l144 lab=vss}
T {Divider unit 48 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 2050 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R49 W=0.35 L=166 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 0 1630 0 1 {name=l146 lab=tap48}
C {lab_pin.sym} -20 1600 0 0 {name=l147 lab=vss}
T {Divider unit 49 of 49, about 0.16 Mohm. Identical units set the ratio. The short unit keeps the string's own RC near 9 us, so the taps lag a ramp by about 1.3 us, for about 110 nA at 0.87 V.} 50 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1600 0 0 {name=MN1 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l152 lab=tap20}
C {lab_pin.sym} 1180 1600 0 0 {name=l153 lab=pgb}
C {lab_pin.sym} 1220 1630 0 1 {name=l154 lab=sense}
C {lab_pin.sym} 1220 1600 0 1 {name=l155 lab=vss}
T {Selects tap 20 (rising threshold) while pg is low. The tap puts the static thresholds at tt, ss, ff, fs and sf between 0.84 and 0.87 V. Native device, so the switch stays on with its source near 0.36 V.} 1250 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 1600 0 0 {name=MN2 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l156 lab=tap24}
C {lab_pin.sym} 1580 1600 0 0 {name=l157 lab=pgi}
C {lab_pin.sym} 1620 1630 0 1 {name=l158 lab=sense}
C {lab_pin.sym} 1620 1600 0 1 {name=l159 lab=vss}
T {Selects tap 24 while pg is high, which lowers the falling threshold by a factor 20/24. The hysteresis exceeds the droop that charging the pg pin causes on a weak supply.} 1650 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1600 0 0 {name=MP1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l160 lab=ibias}
C {lab_pin.sym} 1980 1600 0 0 {name=l161 lab=ibias}
C {lab_pin.sym} 2020 1570 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 2020 1600 0 1 {name=l163 lab=vdd}
T {Bias diode, takes the resistor-defined sink current from the reference. Every PMOS mirror here is made of this unit (W = 1 um, L = 2 um), because narrow PMOS devices of other widths do not mirror in proportion.} 2050 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MP2 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l164 lab=tail}
C {lab_pin.sym} -20 1800 0 0 {name=l165 lab=ibias}
C {lab_pin.sym} 20 1770 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l167 lab=vdd}
T {Tail source, two units, so each input branch carries one bias current.} 50 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MP3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l168 lab=left}
C {lab_pin.sym} 380 1800 0 0 {name=l169 lab=sense}
C {lab_pin.sym} 420 1770 0 1 {name=l170 lab=tail}
C {lab_pin.sym} 420 1800 0 1 {name=l171 lab=vdd}
T {Input pair, 16 um2 at W/L = 16. The low current density keeps the tail within about 0.4 V of vref at ss, 0 C, so the comparator has headroom near 0.8 V with vref at 0.36 V. A larger gate matched better but coupled more of a vdd ramp into vref through its well. The well stays on vdd, because a well on the tail gave a rising threshold of 0.64 V at fs, 70 C, and L stays at 1 um, because L = 0.5 um decided at 0.58 V there.} 450 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MP4 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l172 lab=right}
C {lab_pin.sym} 780 1800 0 0 {name=l173 lab=vin_ref}
C {lab_pin.sym} 820 1770 0 1 {name=l174 lab=tail}
C {lab_pin.sym} 820 1800 0 1 {name=l175 lab=vdd}
T {Input pair, matched to MP3.} 850 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MN3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l176 lab=left}
C {lab_pin.sym} 1180 1800 0 0 {name=l177 lab=right}
C {lab_pin.sym} 1220 1830 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l179 lab=vss}
T {Mirror load, 32 um2. Its area sets most of the remaining offset.} 1250 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1800 0 0 {name=MN4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l180 lab=right}
C {lab_pin.sym} 1580 1800 0 0 {name=l181 lab=right}
C {lab_pin.sym} 1620 1830 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l183 lab=vss}
T {Mirror diode, matched to MN3.} 1650 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MP12 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l184 lab=limit}
C {lab_pin.sym} 1980 1800 0 0 {name=l185 lab=ibias}
C {lab_pin.sym} 2020 1770 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l187 lab=vdd}
T {Limits the second stage to one bias current.} 2050 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MP7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l188 lab=above}
C {lab_pin.sym} -20 2000 0 0 {name=l189 lab=left}
C {lab_pin.sym} 20 1970 0 1 {name=l190 lab=limit}
C {lab_pin.sym} 20 2000 0 1 {name=l191 lab=vdd}
T {Second stage, minimum size.} 50 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=MN7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l192 lab=above}
C {lab_pin.sym} 380 2000 0 0 {name=l193 lab=left}
C {lab_pin.sym} 420 2030 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 420 2000 0 1 {name=l195 lab=vss}
T {Second stage at the density of the mirror (W/L = 1/2 at one bias current), so it trips where the first stage balances.} 450 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2000 0 0 {name=MP5 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2030 0 1 {name=l196 lab=rtail}
C {lab_pin.sym} 780 2000 0 0 {name=l197 lab=ibias}
C {lab_pin.sym} 820 1970 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 820 2000 0 1 {name=l199 lab=vdd}
T {Replica tail, two devices at the unit density (W/L = 1/2) with four times the unit area, so that room trips at a well-defined fraction.} 850 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2000 0 0 {name=MP6 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=l200 lab=rdrain}
C {lab_pin.sym} 1180 2000 0 0 {name=l201 lab=vin_ref}
C {lab_pin.sym} 1220 1970 0 1 {name=l202 lab=rtail}
C {lab_pin.sym} 1220 2000 0 1 {name=l203 lab=vdd}
T {Replica input device at vref, with the W/L of the pair and a quarter of its area, to couple little of vdd into vref.} 1250 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2000 0 0 {name=MN5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l204 lab=rdrain}
C {lab_pin.sym} 1580 2000 0 0 {name=l205 lab=rdrain}
C {lab_pin.sym} 1620 2030 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1620 2000 0 1 {name=l207 lab=vss}
T {Replica load diode, 8 um2 for matching with MN6.} 1650 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2000 0 0 {name=MN6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l208 lab=roomb}
C {lab_pin.sym} 1980 2000 0 0 {name=l209 lab=rdrain}
C {lab_pin.sym} 2020 2030 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2020 2000 0 1 {name=l211 lab=vss}
T {Copies the replica current.} 2050 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MP17 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l212 lab=roomb}
C {lab_pin.sym} -20 2200 0 0 {name=l213 lab=ibias}
C {lab_pin.sym} 20 2170 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l215 lab=vdd}
T {Half of the replica tail current. room is high only while the replica input carries more than half of its tail current, which is when the comparator has the headroom to decide.} 50 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2200 0 0 {name=MP18 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2230 0 1 {name=l216 lab=room}
C {lab_pin.sym} 380 2200 0 0 {name=l217 lab=roomb}
C {lab_pin.sym} 420 2170 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 420 2200 0 1 {name=l219 lab=vdd}
T {Inverter for room, minimum size.} 450 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2200 0 0 {name=MN16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l220 lab=room}
C {lab_pin.sym} 780 2200 0 0 {name=l221 lab=roomb}
C {lab_pin.sym} 820 2230 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 820 2200 0 1 {name=l223 lab=vss}
T {Inverter for room, minimum size.} 850 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=MP8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l224 lab=pgb}
C {lab_pin.sym} 1180 2200 0 0 {name=l225 lab=above}
C {lab_pin.sym} 1220 2170 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 1220 2200 0 1 {name=l227 lab=vdd}
T {Gate for pgb, NOT(above AND room AND (ready OR pgi)), minimum size. ready is needed to raise pg but not to hold it, so the falling threshold stays with the comparator.} 1250 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2200 0 0 {name=MP13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2230 0 1 {name=l228 lab=pgb}
C {lab_pin.sym} 1580 2200 0 0 {name=l229 lab=room}
C {lab_pin.sym} 1620 2170 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 1620 2200 0 1 {name=l231 lab=vdd}
T {Gate for pgb, NOT(above AND room AND (ready OR pgi)), minimum size. ready is needed to raise pg but not to hold it, so the falling threshold stays with the comparator.} 1650 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2200 0 0 {name=MP9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2230 0 1 {name=l232 lab=pgb}
C {lab_pin.sym} 1980 2200 0 0 {name=l233 lab=ready}
C {lab_pin.sym} 2020 2170 0 1 {name=l234 lab=held}
C {lab_pin.sym} 2020 2200 0 1 {name=l235 lab=vdd}
T {Gate for pgb, NOT(above AND room AND (ready OR pgi)), minimum size. ready is needed to raise pg but not to hold it, so the falling threshold stays with the comparator.} 2050 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MP19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l236 lab=held}
C {lab_pin.sym} -20 2400 0 0 {name=l237 lab=pgi}
C {lab_pin.sym} 20 2370 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l239 lab=vdd}
T {Gate for pgb, NOT(above AND room AND (ready OR pgi)), minimum size. ready is needed to raise pg but not to hold it, so the falling threshold stays with the comparator.} 50 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2400 0 0 {name=MN8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l240 lab=pgb}
C {lab_pin.sym} 380 2400 0 0 {name=l241 lab=above}
C {lab_pin.sym} 420 2430 0 1 {name=l242 lab=stack}
C {lab_pin.sym} 420 2400 0 1 {name=l243 lab=vss}
T {Gate for pgb, NOT(above AND room AND (ready OR pgi)), minimum size. ready is needed to raise pg but not to hold it, so the falling threshold stays with the comparator.} 450 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2400 0 0 {name=MN13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l244 lab=stack}
C {lab_pin.sym} 780 2400 0 0 {name=l245 lab=room}
C {lab_pin.sym} 820 2430 0 1 {name=l246 lab=stack2}
C {lab_pin.sym} 820 2400 0 1 {name=l247 lab=vss}
T {Gate for pgb, NOT(above AND room AND (ready OR pgi)), minimum size. ready is needed to raise pg but not to hold it, so the falling threshold stays with the comparator.} 850 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2400 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l248 lab=stack2}
C {lab_pin.sym} 1180 2400 0 0 {name=l249 lab=ready}
C {lab_pin.sym} 1220 2430 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l251 lab=vss}
T {Gate for pgb, NOT(above AND room AND (ready OR pgi)), minimum size. ready is needed to raise pg but not to hold it, so the falling threshold stays with the comparator.} 1250 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2400 0 0 {name=MN19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l252 lab=stack2}
C {lab_pin.sym} 1580 2400 0 0 {name=l253 lab=pgi}
C {lab_pin.sym} 1620 2430 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=l255 lab=vss}
T {Gate for pgb, NOT(above AND room AND (ready OR pgi)), minimum size. ready is needed to raise pg but not to hold it, so the falling threshold stays with the comparator.} 1650 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2400 0 0 {name=MP10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=l256 lab=pgi}
C {lab_pin.sym} 1980 2400 0 0 {name=l257 lab=pgb}
C {lab_pin.sym} 2020 2370 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 2020 2400 0 1 {name=l259 lab=vdd}
T {Inverter for the tap select, minimum size.} 2050 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l260 lab=pgi}
C {lab_pin.sym} -20 2600 0 0 {name=l261 lab=pgb}
C {lab_pin.sym} 20 2630 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l263 lab=vss}
T {Inverter for the tap select, minimum size.} 50 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2600 0 0 {name=MP11 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2630 0 1 {name=l264 lab=pull}
C {lab_pin.sym} 380 2600 0 0 {name=l265 lab=pgb}
C {lab_pin.sym} 420 2570 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 420 2600 0 1 {name=l267 lab=vdd}
T {Pad pull-up switch. L = 2 um keeps its leakage at fs and 70 C near 1 nA, where L = 0.35 um leaked 0.18 uA and held pg at 0.2 V with vout at 0.5 V.} 450 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2600 0 0 {name=RPU W=0.35 L=850 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2570 0 1 {name=l268 lab=pg}
C {lab_pin.sym} 800 2630 0 1 {name=l269 lab=pull}
C {lab_pin.sym} 780 2600 0 0 {name=l270 lab=vss}
T {Pad pull-up resistor, about 0.85 Mohm. It charges the 6 pF pad at a rate that hardly moves over the corners, so the delay of the pin and the droop it causes on the pg bench stay balanced. Its peak current, about 1 uA at 0.87 V, gives about 100 mV of droop through 100 kohm, below the 150 mV hysteresis.} 850 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MN11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l271 lab=pg}
C {lab_pin.sym} 1180 2600 0 0 {name=l272 lab=pgb}
C {lab_pin.sym} 1220 2630 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 1220 2600 0 1 {name=l274 lab=vss}
T {Pad pull-down, far stronger than the pull-up, holds pg low while ready is low.} 1250 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2800 0 0 {name=RB1 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2770 0 1 {name=l400 lab=rb1}
C {lab_pin.sym} 800 2830 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 780 2800 0 0 {name=l402 lab=vss}
T {Bias resistor unit 1 of 9, about 0.65 Mohm. The string current, (vdd - VGS)/5.9 Mohm, moves about 1.5 times over the corners where the native current moves 30 times.} 850 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2800 0 0 {name=RB2 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2770 0 1 {name=l403 lab=rb2}
C {lab_pin.sym} 1200 2830 0 1 {name=l404 lab=rb1}
C {lab_pin.sym} 1180 2800 0 0 {name=l405 lab=vss}
T {Bias resistor unit 2 of 9, about 0.65 Mohm. The string current, (vdd - VGS)/5.9 Mohm, moves about 1.5 times over the corners where the native current moves 30 times.} 1250 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2800 0 0 {name=RB3 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2770 0 1 {name=l406 lab=rb3}
C {lab_pin.sym} 1600 2830 0 1 {name=l407 lab=rb2}
C {lab_pin.sym} 1580 2800 0 0 {name=l408 lab=vss}
T {Bias resistor unit 3 of 9, about 0.65 Mohm. The string current, (vdd - VGS)/5.9 Mohm, moves about 1.5 times over the corners where the native current moves 30 times.} 1650 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2800 0 0 {name=RB4 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2770 0 1 {name=l409 lab=rb4}
C {lab_pin.sym} 2000 2830 0 1 {name=l410 lab=rb3}
C {lab_pin.sym} 1980 2800 0 0 {name=l411 lab=vss}
T {Bias resistor unit 4 of 9, about 0.65 Mohm. The string current, (vdd - VGS)/5.9 Mohm, moves about 1.5 times over the corners where the native current moves 30 times.} 2050 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=RB5 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 1 {name=l412 lab=rb5}
C {lab_pin.sym} 0 3030 0 1 {name=l413 lab=rb4}
C {lab_pin.sym} -20 3000 0 0 {name=l414 lab=vss}
T {Bias resistor unit 5 of 9, about 0.65 Mohm. The string current, (vdd - VGS)/5.9 Mohm, moves about 1.5 times over the corners where the native current moves 30 times.} 50 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 3000 0 0 {name=RB6 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 1 {name=l415 lab=rb6}
C {lab_pin.sym} 400 3030 0 1 {name=l416 lab=rb5}
C {lab_pin.sym} 380 3000 0 0 {name=l417 lab=vss}
T {Bias resistor unit 6 of 9, about 0.65 Mohm. The string current, (vdd - VGS)/5.9 Mohm, moves about 1.5 times over the corners where the native current moves 30 times.} 450 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 3000 0 0 {name=RB7 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2970 0 1 {name=l418 lab=rb7}
C {lab_pin.sym} 800 3030 0 1 {name=l419 lab=rb6}
C {lab_pin.sym} 780 3000 0 0 {name=l420 lab=vss}
T {Bias resistor unit 7 of 9, about 0.65 Mohm. The string current, (vdd - VGS)/5.9 Mohm, moves about 1.5 times over the corners where the native current moves 30 times.} 850 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3000 0 0 {name=RB8 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 1 {name=l421 lab=rb8}
C {lab_pin.sym} 1200 3030 0 1 {name=l422 lab=rb7}
C {lab_pin.sym} 1180 3000 0 0 {name=l423 lab=vss}
T {Bias resistor unit 8 of 9, about 0.65 Mohm. The string current, (vdd - VGS)/5.9 Mohm, moves about 1.5 times over the corners where the native current moves 30 times.} 1250 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3000 0 0 {name=RB9 W=0.35 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2970 0 1 {name=l424 lab=biasn}
C {lab_pin.sym} 1600 3030 0 1 {name=l425 lab=rb8}
C {lab_pin.sym} 1580 3000 0 0 {name=l426 lab=vss}
T {Bias resistor unit 9 of 9, about 0.65 Mohm. The string current, (vdd - VGS)/5.9 Mohm, moves about 1.5 times over the corners where the native current moves 30 times.} 1650 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3000 0 0 {name=MN20 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l427 lab=biasn}
C {lab_pin.sym} 1980 3000 0 0 {name=l428 lab=biasn}
C {lab_pin.sym} 2020 3030 0 1 {name=l429 lab=vss}
C {lab_pin.sym} 2020 3000 0 1 {name=l430 lab=vss}
T {Diode of the bias string, four units. The string runs at four times the bias so that it settles within about 3 us of a fast vdd step at slow_cold.} 2050 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3200 0 0 {name=MN21 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l431 lab=ibias}
C {lab_pin.sym} -20 3200 0 0 {name=l432 lab=biasn}
C {lab_pin.sym} 20 3230 0 1 {name=l433 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l434 lab=vss}
T {Bias sink for pgcomp, one unit, a quarter of the string current.} 50 3140 0 0 0.2 0.2 {}
