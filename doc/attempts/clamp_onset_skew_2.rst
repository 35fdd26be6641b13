clamp_onset_skew, attempt 2: off-state leaker beside the natives
================================================================

Row clamp_onset_skew (signoff/crossings.toml): the clamp first sinks 1 uA
at 1.3 V or more on the rippled ramp at fs, 70 C.

Measured cause: at fs, 70 C the clamp first sinks 1 uA at 1.258 V on the
rippled ramp and sinks 161 nA at 1.2 V, while over tt, ss and ff the knee
holds within 30 mV (crossing runs of the clamp benches, doc/crossings.rst;
1.260 V with the drawn clamp). The kit's fs set makes the pfet diode of the
tap fast and the natives slow, so the diode drops less at a smaller current
and the tap sits high. The knee compensation acts only where the pfet and
the natives move together.

Change: a regular nmos with its gate on vss (W = 4.2 to 20 um,
L = 0.15 um) beside the native stack, to pull the tap down where the
natives are slow.

Run: the clamp alone, with the DC sweep of the clamp bench, outside CI.

Result: the DC onset at fs, 70 C stayed at 1.267 V, because the leaker's
off current is far below the natives' current there. Rejected
(doc/crossings.rst).
