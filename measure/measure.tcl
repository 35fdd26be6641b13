# Loads the raw file reader, the waveform measurements and the report.
set here [file dirname [info script]]
source [file join $here raw.tcl]
source [file join $here wave.tcl]
source [file join $here report.tcl]
