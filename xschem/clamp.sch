v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vout}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
T {TAP} -120 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mid}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vout}
T {Two diode-connected pfets, each with its n-well on its source,
drop about 2 |Vtp| at the leaker's current. The knee of the shunt then
moves with the threshold shift alone (1.38 V at ff, 70 C, 1.70 V at
ss, 0 C, for 30 uA). L = 4 um keeps the leak at 1.0 V in the nA range.} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=tap}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=tap}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=mid}
T {as M1} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=tap}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {Leaker with its gate on its source. Its off current is the whole
divider current (under 1 nA at ss, 0 C) and falls with the shunt's
threshold, which keeps the knee from drifting with the corner.} 40 420 0 0 0.2 0.2 {}
T {SHUNT} 480 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=vout}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=tap}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=vss}
T {W = 4 um sinks about 90 uA at 1.8 V at ss, 0 C, over three times the
unloaded pump's current at 250 mV, and leaks about 25 nA at 1.0 V, ff, 70 C.
Minimum L keeps the gate small and lets the gate-drain overlap lift the
tap during a fast rise of vout, so vout does not overshoot while the
nA-level divider catches up.} 640 220 0 0 0.2 0.2 {}
