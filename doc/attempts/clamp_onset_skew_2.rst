clamp_onset_skew, attempt 2: off-state leaker beside the natives
================================================================

Row clamp_onset_skew (signoff/crossings.toml): the clamp first sinks 1 uA
at 1.3 V or more on the rippled ramp at fs, 70 C.

Change: a regular nmos with its gate on vss (W = 4.2 to 20 um,
L = 0.15 um) beside the native stack, to pull the tap down where the
natives are slow.

Run: the clamp alone, with the DC sweep of the clamp bench, outside CI.

Result: the DC onset at fs, 70 C stayed at 1.267 V, because the leaker's
off current is far below the natives' current there. Rejected
(doc/crossings.rst).
