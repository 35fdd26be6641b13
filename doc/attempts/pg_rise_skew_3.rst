pg_rise_skew, attempt 3: zero-VGS pfet beside the native stack
==============================================================

Row pg_rise_skew (signoff/crossings.toml): power-good rises at 0.80 to
0.95 V on the slow ramp at sf, 0 C and fs, 70 C.

Change: a pfet_01v8_lvt at zero VGS beside the native stack, to add
current at fs.

Run: the reference alone, DC operating point at tt, ss, ff, fs and sf and
at 0, 27 and 70 C, outside CI.

Result: negligible at L = 8 um. At W = 20 um, L = 0.5 um it lifted vref to
0.351 V at fs, 70 C and 0.295 V at ff, 70 C, so its current swings too far
with the corner to trim the skew. Rejected (doc/crossings.rst).
