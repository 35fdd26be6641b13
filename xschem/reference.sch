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
C {iopin.sym} -400 -300 0 0 {name=p6 lab=noroom}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MA[11:0] L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd,a[1:11]}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a[1:11],vref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Native stack A, 12 in series with a common gate on vref, sets the reference current at zero VGS (15 nA at tt, 2.4 nA at ss, 0 C and 88 nA at ff, 70 C at vdd = 1.0 V). Twelve in series instead of three cut the current by five at the same gate width, and the 43 um2 of gate holds the mismatch of vref to about 0.4 % sigma. W = 4 um keeps the corner shift that the diode fingers cancel.} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 0 0 0 {name=MB[23:0] L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=bias,b[1:23]}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=b[1:23],vref}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {Native stack B, 24 in series (W = 1 um), about an eighth of stack A. Its current joins vref, so only its copy into the settle detector costs current.} 550 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MD[5:0] L=0.5 W=0.42 nf=1 mult=13 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vref,d[1:5]}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=d[1:5],vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {Diode strings of six fingers in series, 13 in parallel. The kit scales each corner shift by the device's own W and L, and fingers this narrow and short move about 1.9 times the LVT step, close to the native stacks, so vref holds within 2 % at fs and sf. Six fingers a string keep the current density of the earlier 24 strings of three at a fifth of the current and the same gate area.} 1050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MP1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=bias}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=bias}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
T {Diode on stack B, the unit that MP2 copies.} 1550 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MP2 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=copy}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=settle}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vdd}
T {Settle detector source, two stack B currents, so settle moves at a useful rate at ss, 0 C.} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP2S L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=ready}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=copy}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vdd}
T {Switches the detector source off once ready is high, so the copy costs no current in operation. Regular Vt for low leakage.} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MN2[5:0] L=0.5 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l25 lab=settle,s[1:5]}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 520 330 0 1 {name=l27 lab=s[1:5],vss}
C {lab_pin.sym} 520 300 0 1 {name=l28 lab=vss}
T {Settle detector sink, eight strings of the vref diode. At the settled vref it draws about three times the MP2 current, so settle falls once vref is within about 10 % of its final value and is low from there up. The margin covers the skew between the W = 1 um and W = 4 um natives at fs and sf.} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MSH[5:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l201 lab=vdd,h[1:5]}
C {lab_pin.sym} 980 300 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 1020 330 0 1 {name=l203 lab=h[1:5],shift}
C {lab_pin.sym} 1020 300 0 1 {name=l204 lab=vss}
T {Supply detector level shift, six fingers of the vref diode in series. It carries the MSS current at twice MSS's current density, so shift sits about one vref below vdd.} 1050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=MSS[11:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l205 lab=shift,u[1:11]}
C {lab_pin.sym} 1480 300 0 0 {name=l206 lab=vref}
C {lab_pin.sym} 1520 330 0 1 {name=l207 lab=u[1:11],vss}
C {lab_pin.sym} 1520 300 0 1 {name=l208 lab=vss}
T {Sink of the level shift, twelve fingers of the vref diode in series at vref, so half a string's current. Few fingers, because every gate on vref slows its start.} 1550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MSC[5:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l209 lab=low,c[1:5]}
C {lab_pin.sym} 1980 300 0 0 {name=l210 lab=shift}
C {lab_pin.sym} 2020 330 0 1 {name=l211 lab=c[1:5],vss}
C {lab_pin.sym} 2020 300 0 1 {name=l212 lab=vss}
T {Compares shift with vref. It wins against MP4 once shift is a little above vref, which puts the level near twice vref plus the body effect of MSH, 0.69 to 0.80 V over the corners.} 2050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MC1 L=3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l45 lab=slope}
C {lab_pin.sym} 480 600 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 520 630 0 1 {name=l47 lab=slope}
C {lab_pin.sym} 520 600 0 1 {name=l48 lab=vss}
T {Slope capacitor, about 50 fF from vdd into the MN5 diode. Its current, C dV/dt, is 5 nA at 0.1 V/us.} 550 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MN5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l49 lab=slope}
C {lab_pin.sym} 980 600 0 0 {name=l50 lab=slope}
C {lab_pin.sym} 1020 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l52 lab=vss}
T {Diode for the slope current. The node swings only one VGS, so it recovers within about a microsecond after vdd stops.} 1050 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MN6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l53 lab=timer}
C {lab_pin.sym} 1480 600 0 0 {name=l54 lab=slope}
C {lab_pin.sym} 1520 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l56 lab=vss}
T {Holds the timer down while the slope current exceeds the timer current, which is while vdd rises faster than about 0.1 V/us.} 1550 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MN7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l57 lab=charge}
C {lab_pin.sym} 1980 600 0 0 {name=l58 lab=biasn}
C {lab_pin.sym} 2020 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l60 lab=vss}
T {The one copy of biasn in the reference, 2 to 10 nA over the corners. It times ready, so the delay does not follow the native current.} 2050 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MP7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=charge}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=charge}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=vdd}
T {Diode for the timer current.} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=MP8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=l66 lab=charge}
C {lab_pin.sym} 520 930 0 1 {name=l67 lab=timer}
C {lab_pin.sym} 520 900 0 1 {name=l68 lab=vdd}
T {Charges the timer with the biasn copy. It carries no current once the timer is at vdd.} 550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=MN8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l229 lab=timer}
C {lab_pin.sym} 980 900 0 0 {name=l230 lab=settle}
C {lab_pin.sym} 1020 930 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l232 lab=vss}
T {Holds the timer down while vref is below its window. LVT against the regular-Vt clamp MN13, so it sinks many times the clamp current and beats the timer current at ss, 0 C, where the two stack B currents are only 0.4 nA.} 1050 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=MN9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l233 lab=timer}
C {lab_pin.sym} 1480 900 0 0 {name=l234 lab=low}
C {lab_pin.sym} 1520 930 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l236 lab=vss}
T {Holds the timer down while vdd is below the supply detector's level.} 1550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MC2 L=2 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1980 900 0 0 {name=l78 lab=timer}
C {lab_pin.sym} 2020 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l80 lab=vss}
T {Timer capacitor, about 75 fF, charged by the biasn copy in about 3.7 us, so that vref is within 2 % of its final value at ss, 0 C when the comparator decides in every mismatch sample, while the pin still reaches 0.9 V by 20 us.} 2050 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=timer}
C {lab_pin.sym} 20 1230 0 1 {name=l83 lab=timerb}
C {lab_pin.sym} 20 1200 0 1 {name=l84 lab=vdd}
T {Inverter on the timer, minimum size.} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l85 lab=timerb}
C {lab_pin.sym} 480 1200 0 0 {name=l86 lab=timer}
C {lab_pin.sym} 520 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l88 lab=vss}
T {Inverter on the timer, minimum size.} 550 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MP11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l90 lab=timerb}
C {lab_pin.sym} 1020 1230 0 1 {name=l91 lab=ready}
C {lab_pin.sym} 1020 1200 0 1 {name=l92 lab=vdd}
T {Ready output inverter, minimum size.} 1050 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MN11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l93 lab=ready}
C {lab_pin.sym} 1480 1200 0 0 {name=l94 lab=timerb}
C {lab_pin.sym} 1520 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l96 lab=vss}
T {Ready output inverter, minimum size.} 1550 1140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MP4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l214 lab=bias}
C {lab_pin.sym} 20 1530 0 1 {name=l215 lab=low}
C {lab_pin.sym} 20 1500 0 1 {name=l216 lab=vdd}
T {Half a stack B current into low, which holds the timer and ready down while vdd is below the detector's level.} 50 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1500 0 0 {name=MC3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 480 1500 0 0 {name=l218 lab=low}
C {lab_pin.sym} 520 1530 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 520 1500 0 1 {name=l220 lab=vdd}
T {Low capacitor, about 30 fF from vdd, so low follows a fast rise of vdd before MP4 has current.} 550 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=MN12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l221 lab=ready}
C {lab_pin.sym} 980 1500 0 0 {name=l222 lab=low}
C {lab_pin.sym} 1020 1530 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l224 lab=vss}
T {Holds ready down while vdd is below the detector's level. LVT, so it keeps its drive at 0.4 V, where the regular-Vt inverters no longer hold ready.} 1050 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MN13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l225 lab=settle}
C {lab_pin.sym} 1480 1500 0 0 {name=l226 lab=settle}
C {lab_pin.sym} 1520 1530 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l228 lab=vss}
T {Clamps settle at one regular-Vt VGS, so the two stack B currents swing it only about 0.2 V.} 1550 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1500 0 0 {name=MN14 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l237 lab=timer}
C {lab_pin.sym} 1980 1500 0 0 {name=l238 lab=noroom}
C {lab_pin.sym} 2020 1530 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l240 lab=vss}
T {Holds the timer down while pgcomp's headroom replica reports no room (noroom), so ready follows the comparator's headroom by the timer's delay. Sized as MN9.} 2050 1440 0 0 0.2 0.2 {}
