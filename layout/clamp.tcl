# SIZES
set upper_w 0.42          ;# tap diodes M1 and M2, pfet_01v8
set upper_l 4.0
set leaker_w 0.42         ;# M3, nfet_01v8
set leaker_l 0.5
set shunt_w 4.0           ;# M4, nfet_01v8
set shunt_l 0.15
set gap 2.0               ;# between guard rings, um

# Offsets of the kit's generator for one finger: contact column from the
# gate centre beyond l/2, guard ring outer edge beyond that column, and the
# gate pad above w/2 (nfet, pfet).
set column_offset 0.145
set ring_offset 0.655
set pad_offset(nfet) 0.16
set pad_offset(pfet) 0.205

# HELPERS
proc um {x} {return [expr {round($x * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via centred on (x, y) with its two metals grown around it.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set bbox [box values]
    move to [expr {[um $x] + [lindex $bbox 0] + [lindex $fixed 0]}] \
        [expr {[um $y] + [lindex $bbox 1] + [lindex $fixed 1]}]
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make $index
}

units internal
load clamp -silent
drc off

# DEVICES
# In a row, each in its own guard ring: M1 and M2 in n-wells of their own
# (vout and mid), M3 and M4 in the substrate. Left and right are the two
# contact columns of each device.
set devices {
    M1 pfet sky130_fd_pr__pfet_01v8 upper
    M2 pfet sky130_fd_pr__pfet_01v8 upper
    M3 nfet sky130_fd_pr__nfet_01v8 leaker
    M4 nfet sky130_fd_pr__nfet_01v8 shunt
}
set x 0.0
foreach {name type device size} $devices {
    set w [set ${size}_w]
    set l [set ${size}_l]
    set column [expr {$l / 2.0 + $column_offset}]
    set half [expr {$column + $ring_offset}]
    set x [expr {$x + $half}]
    place $name $device $x 0 w $w l $l nf 1 guard 1
    set centre($name) $x
    set left($name) [expr {$x - $column}]
    set right($name) [expr {$x + $column}]
    set width($name) $w
    set pad_bottom($name) [expr {$w / 2.0 + $pad_offset($type)}]
    set x [expr {$x + $half + $gap}]
}

# Ties the guard ring (body) to one contact column in local interconnect.
proc body_tie {name side} {
    global centre left right ring_offset
    if {$side eq "left"} {
        rect locali [expr {$left($name) - $ring_offset + 0.1}] -0.1 $left($name) 0.1
    } else {
        rect locali $right($name) -0.1 [expr {$right($name) + $ring_offset - 0.1}] 0.1
    }
}

# Ties the top gate pad to one contact column in metal1.
proc gate_tie {name side} {
    global centre left right width pad_bottom
    set top [expr {$pad_bottom($name) + 0.23}]
    set bottom [expr {$width($name) / 2.0 - 0.1}]
    if {$side eq "left"} {
        rect metal1 [expr {$left($name) - 0.115}] $bottom [expr {$left($name) + 0.3}] $top
    } else {
        rect metal1 [expr {$right($name) - 0.3}] $bottom [expr {$right($name) + 0.115}] $top
    }
}

# M1: vout (left) to mid (right and gate), body on vout
body_tie M1 left
gate_tie M1 right
# M2: mid (left) to tap (right and gate), body on mid
body_tie M2 left
gate_tie M2 right
# M3: tap (left) to vss (right and gate), body on vss
body_tie M3 right
gate_tie M3 right
# M4: vss (left) to vout (right), gate on tap, body on vss
body_tie M4 left

# The shunt's top gate pad is unused and too small alone for metal1.
rect metal1 [expr {$centre(M4) - 0.145}] $pad_bottom(M4) [expr {$centre(M4) + 0.145}] [expr {$pad_bottom(M4) + 0.35}]

# WIRING
# mid, tap and vss join neighbouring columns in metal1 across the rings.
rect metal1 $right(M1) -0.1 $left(M2) 0.1
rect metal1 $right(M2) -0.1 $left(M3) 0.1
rect metal1 $right(M3) -0.1 $left(M4) 0.1

# vout in metal2 over the row, from M1's source to M4's drain
set track [expr {$width(M4) / 2.0 + 1.2}]
via1 $left(M1) 0
via1 $right(M4) [expr {$width(M4) / 2.0 - 0.5}]
rect metal2 [expr {$left(M1) - 0.25}] -0.16 [expr {$left(M1) + 0.25}] [expr {$track + 0.5}]
rect metal2 [expr {$left(M1) - 0.25}] $track [expr {$right(M4) + 0.25}] [expr {$track + 0.5}]
rect metal2 [expr {$right(M4) - 0.25}] [expr {$width(M4) / 2.0 - 0.66}] [expr {$right(M4) + 0.25}] [expr {$track + 0.5}]

# tap in metal2 under the row, from the M2-M3 join to M4's bottom gate pad
set gate_via [expr {-$pad_bottom(M4) - 0.5}]
set join [expr {($right(M2) + $left(M3)) / 2.0}]
via1 $join 0
rect metal1 [expr {$centre(M4) - 0.145}] $gate_via [expr {$centre(M4) + 0.145}] [expr {-$pad_bottom(M4)}]
via1 $centre(M4) $gate_via
rect metal2 [expr {$join - 0.25}] [expr {-$track - 0.5}] [expr {$join + 0.25}] 0.16
rect metal2 [expr {$join - 0.25}] [expr {-$track - 0.5}] [expr {$centre(M4) + 0.25}] [expr {-$track}]
rect metal2 [expr {$centre(M4) - 0.25}] [expr {-$track - 0.5}] [expr {$centre(M4) + 0.25}] [expr {$gate_via + 0.16}]

# PORTS
pin vout metal2 [expr {$left(M1) - 0.25}] $track [expr {$left(M1) + 0.25}] [expr {$track + 0.5}] 1
set join [expr {($right(M3) + $left(M4)) / 2.0}]
pin vss metal1 [expr {$join - 0.1}] -0.1 [expr {$join + 0.1}] 0.1 2
set join [expr {($right(M1) + $left(M2)) / 2.0}]
box values [um [expr {$join - 0.1}]] [um -0.1] [um [expr {$join + 0.1}]] [um 0.1]
label mid center metal1
set join [expr {($right(M2) + $left(M3)) / 2.0}]
box values [um [expr {$join - 0.1}]] [um -0.1] [um [expr {$join + 0.1}]] [um 0.1]
label tap center metal1

select top cell
gds write build/layout/clamp.gds
quit -noprompt
