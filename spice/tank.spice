.subckt tank vin d1 d2 d3 d4 g1 g2 g3 g4 vss l1=9u l2=18u f=20meg series=0 cs1=0 cs2=0
* Each inductor is an ideal L with a series and a parallel resistor that each
* give Q = 16 at f, so Q peaks at 8 at the typical oscillation frequency and is
* lower at every other one.
* With series=1 the loss is all in the series resistor (Q = 8 at f), so Q rises
* with frequency as a real part's does below its self-resonance. This bounds the
* mode rows from the other side: quadrature near 33 MHz then sees Q = 13.
.param w={6.2831853*f}
.param qs={series ? 8 : 16}
.param rs1={w*l1/qs} rs2={w*l2/qs}
.param rp1={series ? 1e12 : 16*w*l1} rp2={series ? 1e12 : 16*w*l2}

* DRAIN INDUCTORS L1
la1 vin xa1 {l1}
rsa1 xa1 d1 {rs1}
rpa1 vin d1 {rp1}
la2 vin xa2 {l1}
rsa2 xa2 d2 {rs1}
rpa2 vin d2 {rp1}
la3 vin xa3 {l1}
rsa3 xa3 d3 {rs1}
rpa3 vin d3 {rp1}
la4 vin xa4 {l1}
rsa4 xa4 d4 {rs1}
rpa4 vin d4 {rp1}

* Each part's own self-capacitance (cs1 across L1, cs2 across L2), zero by
* default.
csa1 vin d1 {cs1}
csa2 vin d2 {cs1}
csa3 vin d3 {cs1}
csa4 vin d4 {cs1}

* GATE INDUCTORS L2
lb1 d1 xb1 {l2}
rsb1 xb1 g2 {rs2}
rpb1 d1 g2 {rp2}
lb2 d2 xb2 {l2}
rsb2 xb2 g3 {rs2}
rpb2 d2 g3 {rp2}
lb3 d3 xb3 {l2}
rsb3 xb3 g4 {rs2}
rpb3 d3 g4 {rp2}
lb4 d4 xb4 {l2}
rsb4 xb4 g1 {rs2}
rpb4 d4 g1 {rp2}
csb1 d1 g2 {cs2}
csb2 d2 g3 {cs2}
csb3 d3 g4 {cs2}
csb4 d4 g1 {cs2}

* PAD AND BOARD LOAD
cd1 d1 vss 1p
cd2 d2 vss 1p
cd3 d3 vss 1p
cd4 d4 vss 1p
cg1 g1 vss 1p
cg2 g2 vss 1p
cg3 g3 vss 1p
cg4 g4 vss 1p
.ends tank
