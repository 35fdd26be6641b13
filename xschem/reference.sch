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
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MA1 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=MA2 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=a2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 0 0 0 {name=MA3 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=a2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=a3}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 0 0 0 {name=MA4 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=a3}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=a4}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 0 0 0 {name=MA5 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=a4}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=a5}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 0 0 0 {name=MA6 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=a5}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=a6}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 200 0 0 {name=MA7 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=a6}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=a7}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 200 0 0 {name=MA8 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=a7}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=a8}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 200 0 0 {name=MA9 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=a8}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=vref}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=a9}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 850 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 200 0 0 {name=MA10 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=a9}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=vref}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=a10}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 1250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 200 0 0 {name=MA11 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=a10}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=vref}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=a11}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 1650 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 200 0 0 {name=MA12 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=a11}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=vref}
C {lab_pin.sym} 2020 230 0 1 {name=l47 lab=a12}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 2050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 400 0 0 {name=MA13 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=a12}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=vref}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=a13}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 50 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 400 0 0 {name=MA14 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=a13}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=a14}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 400 0 0 {name=MA15 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=a14}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=vref}
C {lab_pin.sym} 820 430 0 1 {name=l59 lab=a15}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 400 0 0 {name=MA16 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=a15}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=vref}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=a16}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 1250 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 400 0 0 {name=MA17 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=a16}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 1620 430 0 1 {name=l67 lab=a17}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 1650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 400 0 0 {name=MA18 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=a17}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=vref}
C {lab_pin.sym} 2020 430 0 1 {name=l71 lab=a18}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 2050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=MA19 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=a18}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=vref}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=a19}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 600 0 0 {name=MA20 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=a19}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=vref}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=a20}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 450 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 600 0 0 {name=MA21 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=a20}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=vref}
C {lab_pin.sym} 820 630 0 1 {name=l83 lab=a21}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 850 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 600 0 0 {name=MA22 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=a21}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=vref}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=a22}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 1250 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 600 0 0 {name=MA23 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=a22}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=vref}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=a23}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 1650 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 600 0 0 {name=MA24 L=0.9 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=a23}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=vref}
C {lab_pin.sym} 2020 630 0 1 {name=l95 lab=vref}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=vss}
T {Native stack A (24 in series, common gate) sets the reference current at zero VGS. The long stack keeps the current near 20 nA at tt and its area sets most of the vref mismatch.} 2050 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 800 0 0 {name=MB1 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=bias}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=vref}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=b1}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 50 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 800 0 0 {name=MB2 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=b1}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=vref}
C {lab_pin.sym} 420 830 0 1 {name=l103 lab=b2}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 450 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 800 0 0 {name=MB3 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=b2}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=vref}
C {lab_pin.sym} 820 830 0 1 {name=l107 lab=b3}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 850 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 800 0 0 {name=MB4 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=b3}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=vref}
C {lab_pin.sym} 1220 830 0 1 {name=l111 lab=b4}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 1250 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 800 0 0 {name=MB5 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l113 lab=b4}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=vref}
C {lab_pin.sym} 1620 830 0 1 {name=l115 lab=b5}
C {lab_pin.sym} 1620 800 0 1 {name=l116 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 1650 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 800 0 0 {name=MB6 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l117 lab=b5}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=vref}
C {lab_pin.sym} 2020 830 0 1 {name=l119 lab=b6}
C {lab_pin.sym} 2020 800 0 1 {name=l120 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 2050 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1000 0 0 {name=MB7 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=b6}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=vref}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=b7}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 50 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1000 0 0 {name=MB8 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=b7}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=vref}
C {lab_pin.sym} 420 1030 0 1 {name=l127 lab=b8}
C {lab_pin.sym} 420 1000 0 1 {name=l128 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 450 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1000 0 0 {name=MB9 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=b8}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=vref}
C {lab_pin.sym} 820 1030 0 1 {name=l131 lab=b9}
C {lab_pin.sym} 820 1000 0 1 {name=l132 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 850 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1000 0 0 {name=MB10 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l133 lab=b9}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=vref}
C {lab_pin.sym} 1220 1030 0 1 {name=l135 lab=b10}
C {lab_pin.sym} 1220 1000 0 1 {name=l136 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 1250 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 1000 0 0 {name=MB11 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l137 lab=b10}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=vref}
C {lab_pin.sym} 1620 1030 0 1 {name=l139 lab=b11}
C {lab_pin.sym} 1620 1000 0 1 {name=l140 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 1650 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 1000 0 0 {name=MB12 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l141 lab=b11}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=vref}
C {lab_pin.sym} 2020 1030 0 1 {name=l143 lab=b12}
C {lab_pin.sym} 2020 1000 0 1 {name=l144 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 2050 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1200 0 0 {name=MB13 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=b12}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=vref}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=b13}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1200 0 0 {name=MB14 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l149 lab=b13}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=vref}
C {lab_pin.sym} 420 1230 0 1 {name=l151 lab=b14}
C {lab_pin.sym} 420 1200 0 1 {name=l152 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 450 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1200 0 0 {name=MB15 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l153 lab=b14}
C {lab_pin.sym} 780 1200 0 0 {name=l154 lab=vref}
C {lab_pin.sym} 820 1230 0 1 {name=l155 lab=b15}
C {lab_pin.sym} 820 1200 0 1 {name=l156 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 850 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1200 0 0 {name=MB16 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l157 lab=b15}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 lab=vref}
C {lab_pin.sym} 1220 1230 0 1 {name=l159 lab=b16}
C {lab_pin.sym} 1220 1200 0 1 {name=l160 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 1250 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 1200 0 0 {name=MB17 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l161 lab=b16}
C {lab_pin.sym} 1580 1200 0 0 {name=l162 lab=vref}
C {lab_pin.sym} 1620 1230 0 1 {name=l163 lab=b17}
C {lab_pin.sym} 1620 1200 0 1 {name=l164 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 1650 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 1200 0 0 {name=MB18 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l165 lab=b17}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 lab=vref}
C {lab_pin.sym} 2020 1230 0 1 {name=l167 lab=b18}
C {lab_pin.sym} 2020 1200 0 1 {name=l168 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 2050 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1400 0 0 {name=MB19 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=b18}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=vref}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=b19}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 50 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1400 0 0 {name=MB20 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l173 lab=b19}
C {lab_pin.sym} 380 1400 0 0 {name=l174 lab=vref}
C {lab_pin.sym} 420 1430 0 1 {name=l175 lab=b20}
C {lab_pin.sym} 420 1400 0 1 {name=l176 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 450 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1400 0 0 {name=MB21 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l177 lab=b20}
C {lab_pin.sym} 780 1400 0 0 {name=l178 lab=vref}
C {lab_pin.sym} 820 1430 0 1 {name=l179 lab=b21}
C {lab_pin.sym} 820 1400 0 1 {name=l180 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 850 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1400 0 0 {name=MB22 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l181 lab=b21}
C {lab_pin.sym} 1180 1400 0 0 {name=l182 lab=vref}
C {lab_pin.sym} 1220 1430 0 1 {name=l183 lab=b22}
C {lab_pin.sym} 1220 1400 0 1 {name=l184 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 1250 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 1400 0 0 {name=MB23 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l185 lab=b22}
C {lab_pin.sym} 1580 1400 0 0 {name=l186 lab=vref}
C {lab_pin.sym} 1620 1430 0 1 {name=l187 lab=b23}
C {lab_pin.sym} 1620 1400 0 1 {name=l188 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 1650 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 1400 0 0 {name=MB24 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l189 lab=b23}
C {lab_pin.sym} 1980 1400 0 0 {name=l190 lab=vref}
C {lab_pin.sym} 2020 1430 0 1 {name=l191 lab=vref}
C {lab_pin.sym} 2020 1400 0 1 {name=l192 lab=vss}
T {Native stack B, half the width of stack A. Its current, about half of stack A, biases the settle detector through MP1.} 2050 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MD1 L=1 W=16.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=vref}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=vref}
C {lab_pin.sym} 20 1630 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=vss}
T {Diode that sets vref. Its W/L against the current of both stacks holds vref within about 1 % of 0.285 V over the corners.} 50 1540 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=MN2 L=1 W=8.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l205 lab=detect}
C {lab_pin.sym} 1180 1600 0 0 {name=l206 lab=vref}
C {lab_pin.sym} 1220 1630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l208 lab=vss}
T {Detector sink, half of MD1. At the settled vref it draws about 1.6 times the stack B current, so detect falls once vref is within about 5 % of its final value.} 1250 1540 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MP3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l217 lab=delay}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=bias}
C {lab_pin.sym} 20 1770 0 1 {name=l219 lab=dmid}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=vdd}
T {Charges the delay node with one stack B current, so the ready delay follows the settling time of vref over the corners.} 50 1740 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MC2 L=1.4 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l234 lab=delay}
C {lab_pin.sym} 1620 1830 0 1 {name=l235a lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l235b lab=vss}
T {Delay capacitor, about 15 fF, matched to the delay of the 2 x 2 um MIM capacitor it replaced. It keeps the delay node low while vdd ramps, before detect has current, and sets the delay to a few vref time constants. A PMOS with its well, source and drain on vss stays in accumulation over the node's swing, so its capacitance is nearly constant.} 1650 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MP9 L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l235 lab=supply}
C {lab_pin.sym} 1980 1800 0 0 {name=l236 lab=vref}
C {lab_pin.sym} 2020 1770 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l238 lab=vdd}
T {Supply detector. It conducts the MN12 current once vdd is about one PMOS VSG above vref (0.67 V at tt, 0.82 V at slow_cold), where stack B has the headroom to carry its full current and vref is near its final value.} 2050 1740 0 0 0.2 0.2 {}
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
