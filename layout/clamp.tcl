# SIZES
# These must equal the sizes in xschem/clamp.sch, which LVS compares.
set diode_w 0.42          ;# M1, pfet_01v8 diode from vout to the tap
set diode_l 1.7
set chain_w 0.42          ;# M2 to M6, nfet_03v3_nvt in series at zero VGS
set chain_l 0.9
set shunt_w 1.0           ;# M7, nfet_01v8
set shunt_l 0.15

# SPACING (um, between guard ring edges)
set chain_gap 0.5         ;# between neighbouring chain devices
set well_gap 1.1          ;# chain to the diode's n-well ring, MV diffusion to n-well
set shunt_gap 0.5         ;# diode ring to the shunt ring

# Generator geometry for one finger with its gate contacted on top only, in
# the device's own coordinates: contact column centre beyond l/2, guard ring
# outer edge beyond that column, diffusion centre, gate pad bottom and top
# beyond w/2 from that centre, and the bottom and top ring contact rows
# beyond w/2.
set column_offset 0.145
set ring_offset(pfet) 0.655
set ring_offset(nvt) 0.815
set ring_offset(nfet) 0.655
set diff_centre(pfet) -0.18
set diff_centre(nvt) -0.155
set diff_centre(nfet) -0.155
set pad_offset(pfet) 0.205
set pad_offset(nvt) 0.16
set pad_offset(nfet) 0.16
set ring_row(nvt) 0.57
set ring_row(nfet) 0.39
set ring_top(nvt) 0.88

# HELPERS
source [file join [file dirname [info script]] common.tcl]

units internal
load clamp -silent
drc off

# DEVICES
# One row, each device in its own guard ring: the chain M6 to M2 from the
# left, then the diode M1 in an n-well on vout, then the shunt M7. Each cell
# is placed so that its diffusion centre lies at y = 0, except the shunt,
# whose gate pad is lowered to the height of M1's. The gates are contacted
# on top only, which keeps poly off the tap.
set devices {
    M6 nvt sky130_fd_pr__nfet_03v3_nvt chain
    M5 nvt sky130_fd_pr__nfet_03v3_nvt chain
    M4 nvt sky130_fd_pr__nfet_03v3_nvt chain
    M3 nvt sky130_fd_pr__nfet_03v3_nvt chain
    M2 nvt sky130_fd_pr__nfet_03v3_nvt chain
    M1 pfet sky130_fd_pr__pfet_01v8 diode
    M7 nfet sky130_fd_pr__nfet_01v8 shunt
}
set gap_before [dict create nvt $chain_gap pfet $well_gap nfet $shunt_gap]
set x [expr {-$chain_gap}]
foreach {name type device size} $devices {
    set w [set ${size}_w]
    set l [set ${size}_l]
    set column [expr {$l / 2.0 + $column_offset}]
    set half [expr {$column + $ring_offset($type)}]
    set x [expr {$x + [dict get $gap_before $type] + $half}]
    set pad_bottom($name) [expr {$w / 2.0 + $pad_offset($type)}]
    set dy($name) 0.0
    if {$type eq "nfet"} {
        set dy($name) [expr {$pad_bottom(M1) - $pad_bottom($name)}]
        set pad_bottom($name) $pad_bottom(M1)
    }
    place $name $device $x [expr {$dy($name) - $diff_centre($type)}] w $w l $l nf 1 guard 1 botc 0
    set type_of($name) $type
    set centre($name) $x
    set left($name) [expr {$x - $column}]
    set right($name) [expr {$x + $column}]
    set ring_left($name) [expr {$x - $half}]
    set ring_right($name) [expr {$x + $half}]
    set width($name) $w
    set x [expr {$x + $half}]
}

# CHAIN
# Each gate to the top of its own ring in local interconnect, and the
# source of one device to the drain of the next in metal1 across the rings.
set chain {M6 M5 M4 M3 M2}
foreach name $chain {
    rect locali [expr {$centre($name) - 0.2}] [expr {$pad_bottom($name) + 0.05}] \
        [expr {$centre($name) + 0.2}] [expr {$width($name) / 2.0 + $ring_top(nvt) + 0.1}]
}
foreach {from to} {M6 M5 M5 M4 M4 M3 M3 M2} {
    rect metal1 $right($from) -0.1 $left($to) 0.1
}

# M6's source to its ring
rect locali [expr {$ring_left(M6) + 0.1}] -0.09 $left(M6) 0.09

# DIODE
# M1: tap on the left column and the gate, vout on the right column and the
# n-well ring.
rect metal1 [expr {$left(M1) - 0.115}] -0.1 [expr {$left(M1) + 0.3}] [expr {$pad_bottom(M1) + 0.23}]
rect locali $right(M1) -0.09 [expr {$ring_right(M1) - 0.1}] 0.09

# SHUNT
# M7: vout on the left column, vss on the right column and the ring
rect locali $right(M7) -0.09 [expr {$ring_right(M7) - 0.1}] 0.09

# TAP
# The shortest joins: M2's drain to M1's drain, and M1's gate pad straight
# to M7's gate pad.
rect metal1 $right(M2) -0.1 $left(M1) 0.1
rect metal1 [expr {$centre(M1) + 0.5}] $pad_bottom(M1) [expr {$centre(M7) + 0.145}] \
    [expr {$pad_bottom(M1) + 0.23}]

# VOUT
rect metal1 $right(M1) -0.1 $left(M7) 0.1

# VSS
# One metal1 rail over the bottom rows of the chain and shunt rings, so that
# no ring joins vss only through the substrate. The shunt's row lies lower,
# and the rail steps down under its drain column.
set rail_top -1e9
set rail_bottom 1e9
foreach name [concat $chain M7] {
    set type $type_of($name)
    set row_top($name) [expr {$dy($name) - $width($name) / 2.0 - $ring_row($type)}]
    set row_bottom [expr {$row_top($name) - 0.17}]
    set half [expr {$type eq "nvt" ? 0.6 : 0.3}]
    rect viali [expr {$centre($name) - $half}] $row_bottom [expr {$centre($name) + $half}] $row_top($name)
    set rail_top [expr {max($rail_top, $row_top($name) + 0.03)}]
    set rail_bottom [expr {min($rail_bottom, $row_bottom - 0.03)}]
}
rect metal1 [expr {$centre(M6) - 0.66}] $rail_bottom $ring_left(M7) $rail_top
rect metal1 $ring_left(M7) $rail_bottom [expr {$centre(M7) + 0.36}] [expr {$row_top(M7) + 0.03}]

# PORTS
set join [expr {($right(M1) + $left(M7)) / 2.0}]
pin vout metal1 [expr {$join - 0.1}] -0.1 [expr {$join + 0.1}] 0.1 1
pin vss metal1 [expr {$centre(M6) - 0.66}] $rail_bottom [expr {$centre(M6) - 0.3}] $rail_top 2
set join [expr {($right(M2) + $left(M1)) / 2.0}]
box values [um [expr {$join - 0.1}]] [um -0.1] [um [expr {$join + 0.1}]] [um 0.1]
label tap center metal1

select top cell
gds write build/layout/clamp.gds
quit -noprompt
