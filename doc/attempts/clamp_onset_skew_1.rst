clamp_onset_skew, attempt 1: nmos diode mirrored into the shunt
===============================================================

Row clamp_onset_skew (signoff/crossings.toml): the clamp first sinks 1 uA
at 1.3 V or more on the rippled ramp at fs, 70 C.

Measured cause: at fs, 70 C the clamp first sinks 1 uA at 1.258 V on the
rippled ramp and sinks 161 nA at 1.2 V, while over tt, ss and ff the knee
holds within 30 mV (crossing runs of the clamp benches, doc/crossings.rst;
1.260 V with the drawn clamp). The kit's fs set makes the pfet diode of the
tap fast and the natives slow, so the diode drops less at a smaller current
and the tap sits high. The knee compensation acts only where the pfet and
the natives move together.

Change: one pfet diode over an nmos diode mirrored into the shunt, so that
the tap tracks the skew of the two device types.

Run: the clamp alone, with the DC sweep of the clamp bench, outside CI.

Result: the onset tracked the skew, but the current rose too slowly above
the knee (30 uA only at 1.86 to 2.20 V). Rejected (doc/crossings.rst).
