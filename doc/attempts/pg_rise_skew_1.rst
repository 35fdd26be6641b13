pg_rise_skew, attempt 1: regular nmos vref diode
================================================

Row pg_rise_skew (signoff/crossings.toml): power-good rises at 0.80 to
0.95 V on the slow ramp at sf, 0 C and fs, 70 C.

Change: a regular nfet_01v8 diode (W = 16.5 and 40 um) in place of the
reference's LVT diode.

Run: the reference alone, DC operating point at tt, ss, ff, fs and sf and
at 0, 27 and 70 C, outside CI.

Result: vref still fell 9.8 % from tt, 27 C to fs, 70 C and rose 8.1 % at
sf, 0 C, because both nmos types move by 27 mV there. Rejected
(doc/crossings.rst).
