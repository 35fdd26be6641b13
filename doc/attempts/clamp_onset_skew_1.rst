clamp_onset_skew, attempt 1: nmos diode mirrored into the shunt
===============================================================

Row clamp_onset_skew (signoff/crossings.toml): the clamp first sinks 1 uA
at 1.3 V or more on the rippled ramp at fs, 70 C.

Change: one pfet diode over an nmos diode mirrored into the shunt, so that
the tap tracks the skew of the two device types.

Run: the clamp alone, with the DC sweep of the clamp bench, outside CI.

Result: the onset tracked the skew, but the current rose too slowly above
the knee (30 uA only at 1.86 to 2.20 V). Rejected (doc/crossings.rst).
