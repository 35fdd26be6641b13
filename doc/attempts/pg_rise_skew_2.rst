pg_rise_skew, attempt 2: pfet vref diode
========================================

Row pg_rise_skew (signoff/crossings.toml): power-good rises at 0.80 to
0.95 V on the slow ramp at sf, 0 C and fs, 70 C.

Change: a pfet_01v8_lvt diode (W = 2 to 30 um) in place of the
reference's LVT nmos diode.

Run: the reference alone, DC operating point at tt, ss, ff, fs and sf and
at 0, 27 and 70 C, outside CI.

Result: vref fell to 0.05 to 0.14 V at fs, because the fast pfet and the
slow natives then add. Rejected (doc/crossings.rst).
