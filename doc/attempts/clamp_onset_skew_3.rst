clamp_onset_skew, attempt 3: nmos diode in place of the pfet
============================================================

Row clamp_onset_skew (signoff/crossings.toml): the clamp first sinks 1 uA
at 1.3 V or more on the rippled ramp at fs, 70 C.

Measured cause: at fs, 70 C the clamp first sinks 1 uA at 1.258 V on the
rippled ramp and sinks 161 nA at 1.2 V, while over tt, ss and ff the knee
holds within 30 mV (crossing runs of the clamp benches, doc/crossings.rst;
1.260 V with the drawn clamp). The kit's fs set makes the pfet diode of the
tap fast and the natives slow, so the diode drops less at a smaller current
and the tap sits high. The knee compensation acts only where the pfet and
the natives move together.

Change: an nmos diode (nfet_01v8, W = 0.42 um, L = 4 um, body on vss) in
place of the pfet diode, so that the diode moves with the natives and the
shunt.

Run: the clamp alone, with the DC sweep and the rippled ramp of the clamp
benches at tt, ss, ff, fs and sf, outside CI.

Result: the 1 uA onset held within 45 mV over the five process sets, but at
1.22 to 1.27 V, under 1.3 V at every corner. A shorter or narrower shunt
raised it by at most about 50 mV and made it softer above the knee, and a
5 V nmos diode skewed the other way (1.23 V at ff, 1.39 V at fs). Rejected
(doc/crossings.rst).
