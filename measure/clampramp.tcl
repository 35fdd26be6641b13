# Output level at which the clamp first sinks 1 uA on the rippled ramp in clampramp.raw.
source [file join [file dirname [info script]] measure.tcl]

set wave [report::load [report::raw_path clampramp.raw]]
lassign [report::signals $wave {time v(ramp) iclamp}] time ramp current

# The ramp without its ripple is the output's level.
report::figure onset_v %.4f {
    wave::at $time $ramp [wave::first_crossing $time $current 1e-6 rise]
}
report::figure ripple_na %.3f {
    set level [wave::first_crossing $time $ramp 1.2 rise]
    expr {[wave::mean $time $current [expr {$level - 0.5e-6}] $level] * 1e9}
}

report::finish
