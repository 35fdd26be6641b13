# Clamp leakage and sink current from the DC sweep in clamp.raw.
source [file join [file dirname [info script]] measure.tcl]

set wave [report::load [report::raw_path clamp.raw]]
lassign [report::signals $wave {v(vout) iclamp}] vout current

report::figure leak_na %.3f {
    expr {[wave::at $vout $current 1.0] * 1e9}
}
report::figure sink_1v8_ua %.3f {
    expr {[wave::at $vout $current 1.8] * 1e6}
}

report::finish
