v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vout}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
T {TAP} -120 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1.7 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tap}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tap}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vout}
T {One diode-connected pfet, n-well on its source, drops one |Vtp|
from vout to the tap at the stack's current, which sets the knee.
Its gate-source capacitance couples vout to the tap, so it is kept
small: at L = 3 um a fast rise lifted the tap at ss, 0 C and the
clamp sank tens of uA at 1 V.} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 200 0 0 {name=M2 L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tap}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 400 0 0 {name=M3 L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=s1}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {as M2} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=M4 L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=s2}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=s3}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {as M2} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 800 0 0 {name=M5 L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=s3}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=s4}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
T {as M2} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1000 0 0 {name=M6 L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=s4}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {as M2} 40 980 0 0 0.2 0.2 {}
T {Five native devices in series at zero VGS sink the stack current,
a few nA at tt. It rises at the fast corner and with temperature
as |Vtp| and the shunt threshold fall, so the knee holds within
30 mV over the corners. Being a drift current and not a junction
leak, it pulls the tap back down after a fast rise or ripple has
lifted it, so the clamp keeps no memory of the start-up. L = 0.9 um
is the longest native bin; five in series keep the current at
1.0 V near 60 nA at ff, 70 C.} 40 220 0 0 0.2 0.2 {}
T {SHUNT} 480 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=vout}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=tap}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=vss}
T {W = 1 um sinks about 80 uA at 1.8 V at every corner, many times the
unloaded pump's surplus at 250 mV, and 1 uA at 1.40 to 1.43 V on a
rippled ramp. Minimum L keeps the tap node light.} 640 220 0 0 0.2 0.2 {}
