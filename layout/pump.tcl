# SIZES
set diode_w 10.0          ;# finger width, um
set diode_l 0.35
set diode_nf 6
set cap_side 30.0
set cap_contact 20        ;# % of the top plate width under metal4
set pitch 33.0            ;# diode and capacitor pitch, um
set diode_y 30.0          ;# diode row centre; capacitor row centre at 0
set bus_width 2.0
set bus_space 1.0
set bus_order {1 3 2 4}   ;# gate buses from the capacitors down

# HELPERS
source [file join [file dirname [info script]] common.tcl]

proc unpaint {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# A via rectangle with its two metals grown around it.
proc via {cut below above grow x1 y1 x2 y2} {
    foreach layer [list $below $above] {
        rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $cut $x1 $y1 $x2 $y2
}
proc via1 {args} {via via1 metal1 metal2 0.05 {*}$args}
proc via2 {args} {via via2 metal2 metal3 0.05 {*}$args}
proc via3 {args} {via via3 metal3 metal4 0.06 {*}$args}

# Tap rail: diffusion, contact strip, local interconnect and metal1.
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}]
    rect $cont [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

proc tap_metal {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

units internal
load pump -silent
drc off

# DIODES
# Offsets of the kit's generator with no bottom gate contact: the diffusion
# lies 0.155 um below the device origin, the gate pads start 0.16 um above
# it, and the guard ring ends 0.715 um beyond w/2 and 0.655 um beyond the
# outer contact columns. The p-well adds 0.18 um.
set column_pitch [expr {$diode_l + 0.29}]
set half_columns [expr {$diode_nf * $column_pitch / 2.0}]
set outer_gate [expr {$half_columns - $column_pitch / 2.0}]
set half_plate [expr {$half_columns + 0.38}]
set half_pwell_x [expr {$half_columns + 0.835}]
set half_pwell_y [expr {$diode_w / 2.0 + 0.895}]
set diffusion_top [expr {$diode_w / 2.0 - 0.155}]
set diffusion_bottom [expr {-$diode_w / 2.0 - 0.155}]
set plate_top [expr {$diffusion_top + 0.755}]
set plate_bottom [expr {$diffusion_bottom + 0.055}]

for {set j 1} {$j <= 9} {incr j} {
    set x [expr {($j - 1) * $pitch}]
    set y $diode_y
    place diode$j sky130_fd_pr__nfet_01v8_lvt $x $y \
        w $diode_w l $diode_l nf $diode_nf guard 1 botc 0

    # gates to body through the guard ring, and to metal1
    rect locali [expr {$x - $outer_gate - $diode_l / 2.0}] [expr {$y + $diffusion_top + 0.19}] \
        [expr {$x + $outer_gate + $diode_l / 2.0}] [expr {$y + $diode_w / 2.0 + 0.715}]
    rect metal1 [expr {$x - $outer_gate - 0.155}] [expr {$y + $diffusion_top + 0.16}] \
        [expr {$x + $outer_gate + 0.155}] [expr {$y + $diffusion_top + 0.655}]
    via1 [expr {$x - $outer_gate + 0.1}] [expr {$y + $diffusion_top + 0.275}] \
        [expr {$x + $outer_gate - 0.1}] [expr {$y + $diffusion_top + 0.535}]

    # anode and cathode plates
    # Columns alternate source and drain. The inner ones (odd) are the drain,
    # or anode, as in the schematic's junction areas.
    for {set i 0} {$i <= $diode_nf} {incr i} {
        set column [expr {$x - $half_columns + $i * $column_pitch}]
        if {$i % 2} {
            via1 [expr {$column - 0.13}] [expr {$y + 1.0}] [expr {$column + 0.13}] [expr {$y + $diffusion_top - 0.345}]
        } else {
            via1 [expr {$column - 0.13}] [expr {$y + $diffusion_bottom + 0.355}] [expr {$column + 0.13}] [expr {$y - 1.0}]
        }
    }
    rect metal2 [expr {$x - $half_plate}] [expr {$y + 0.7}] [expr {$x + $half_plate}] [expr {$y + $plate_top}]
    rect metal2 [expr {$x - $half_plate}] [expr {$y + $plate_bottom}] [expr {$x + $half_plate}] [expr {$y - 0.7}]
}

# WELLS
# One deep n-well on vout. Each diode's p-well is a hole in the n-well.
set left [expr {-$half_pwell_x - 5.75}]
set right [expr {8 * $pitch + $half_pwell_x + 5.75}]
set bottom [expr {$diode_y - $half_pwell_y - 2.605}]
set top [expr {$diode_y + $half_pwell_y + 2.605}]
rect dnwell $left $bottom $right $top
rect nwell [expr {$left - 0.4}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
for {set j 1} {$j <= 9} {incr j} {
    set x [expr {($j - 1) * $pitch}]
    unpaint nwell [expr {$x - $half_pwell_x}] [expr {$diode_y - $half_pwell_y}] \
        [expr {$x + $half_pwell_x}] [expr {$diode_y + $half_pwell_y}]
}

# n-tap frame inside the n-well
set frame_in 1.1
set frame_out 1.7
tap nsubdiff nsubdiffcont [expr {$left + $frame_in}] [expr {$top - $frame_out}] [expr {$right - $frame_in}] [expr {$top - $frame_in}]
tap nsubdiff nsubdiffcont [expr {$left + $frame_in}] [expr {$bottom + $frame_in}] [expr {$right - $frame_in}] [expr {$bottom + $frame_out}]
tap nsubdiff nsubdiffcont [expr {$left + $frame_in}] [expr {$bottom + $frame_in}] [expr {$left + $frame_out}] [expr {$top - $frame_in}]
tap nsubdiff nsubdiffcont [expr {$right - $frame_out}] [expr {$bottom + $frame_in}] [expr {$right - $frame_in}] [expr {$top - $frame_in}]

# substrate ring on vss
set ring_in 0.9
set ring_out 1.5
set ring_left [expr {$left - $ring_out}]
set ring_right [expr {$right + $ring_out}]
set ring_bottom [expr {$bottom - $ring_out}]
set ring_top [expr {$top + $ring_out}]
tap psubdiff psubdiffcont $ring_left [expr {$top + $ring_in}] $ring_right $ring_top
tap psubdiff psubdiffcont $ring_left $ring_bottom $ring_right [expr {$bottom - $ring_in}]
tap psubdiff psubdiffcont $ring_left $ring_bottom [expr {$left - $ring_in}] $ring_top
tap psubdiff psubdiffcont [expr {$right + $ring_in}] $ring_bottom $ring_right $ring_top

# CAPACITORS
# Magic counts metal4 over metal3 across the plate (84 aF/um2) on top of the
# device, although the top plate shields it, so only a strip of the top plate
# is contacted and covered in metal4.
for {set k 1} {$k <= 8} {incr k} {
    place cap$k sky130_fd_pr__cap_mim_m3_1 [expr {($k - 0.5) * $pitch}] 0 \
        w $cap_side l $cap_side ccov $cap_contact
}

# PUMP NODES
# Node k joins the cathode of diode k, the anode of diode k + 1 and the top
# plate of capacitor k, which lies below the gap between the two diodes.
for {set k 1} {$k <= 8} {incr k} {
    set x [expr {($k - 1) * $pitch}]
    set middle [expr {$x + $pitch / 2.0}]
    set y $diode_y
    rect metal2 [expr {$x + $half_plate - 0.3}] [expr {$y + $plate_bottom}] [expr {$middle + 1.5}] [expr {$y - 0.7}]
    rect metal2 [expr {$middle - 1.5}] [expr {$y + 0.7}] [expr {$x + $pitch - $half_plate + 0.3}] [expr {$y + $plate_top}]
    rect metal2 [expr {$middle - 1.5}] [expr {$y + $plate_bottom}] [expr {$middle + 1.5}] [expr {$y + $plate_top}]
    via2 [expr {$middle - 1.2}] [expr {$y + 1.5}] [expr {$middle + 1.2}] [expr {$y + $plate_top - 1.1}]
    rect metal3 [expr {$middle - 1.5}] [expr {$y + $plate_bottom + 0.6}] [expr {$middle + 1.5}] [expr {$y + $plate_top - 0.9}]
    via3 [expr {$middle - 1.2}] [expr {$y + $plate_bottom + 0.9}] [expr {$middle + 1.2}] [expr {$y - 1.5}]
    rect metal4 [expr {$middle - 1.5}] 10.0 [expr {$middle + 1.5}] [expr {$y - 1.5}]
    pin n$k metal2 [expr {$middle - 1.0}] [expr {$y - 0.5}] [expr {$middle + 1.0}] [expr {$y + 0.5}] [expr {$k + 7}]
}

# GATE BUSES
# Capacitor k has its bottom plate on gate ((k - 1) mod 4) + 1.
set bus_left [expr {-$pitch / 2.0}]
set bus_right [expr {8 * $pitch}]
set cap_bottom -15.2
set rank 0
foreach g $bus_order {
    set bus_top($g) [expr {$cap_bottom - 1.5 - $rank * ($bus_width + $bus_space)}]
    incr rank
    set bus_bottom($g) [expr {$bus_top($g) - $bus_width}]
    rect metal2 $bus_left $bus_bottom($g) $bus_right $bus_top($g)
}
for {set k 1} {$k <= 8} {incr k} {
    set middle [expr {($k - 0.5) * $pitch}]
    set g [expr {($k - 1) % 4 + 1}]
    rect metal3 [expr {$middle - 2.0}] $bus_bottom($g) [expr {$middle + 2.0}] [expr {$cap_bottom + 1.0}]
    via2 [expr {$middle - 1.7}] [expr {$bus_bottom($g) + 0.3}] [expr {$middle + 1.7}] [expr {$bus_top($g) - 0.3}]
}

# PORTS
set y $diode_y
rect metal2 [expr {-$pitch / 2.0}] [expr {$y + 0.7}] [expr {-$half_plate + 0.3}] [expr {$y + $plate_top}]
pin vin metal2 [expr {-$pitch / 2.0}] [expr {$y + 0.7}] [expr {-$pitch / 2.0 + 2.0}] [expr {$y + $plate_top}] 1
for {set g 1} {$g <= 4} {incr g} {
    pin g$g metal2 $bus_left $bus_bottom($g) [expr {$bus_left + 2.0}] $bus_top($g) [expr {$g + 1}]
}
set x [expr {8 * $pitch}]
set vout_right [expr {$x + $pitch / 2.0}]
rect metal2 [expr {$x + $half_plate - 0.3}] [expr {$y + $plate_bottom}] $vout_right [expr {$y - 0.7}]
tap_metal [expr {$right - $frame_out}] [expr {$y - 7.0}] [expr {$right - $frame_in}] [expr {$y - 5.0}]
rect metal1 [expr {$right - $frame_out}] [expr {$y - 5.0}] [expr {$right - $frame_in}] [expr {$y - 1.0}]
via1 [expr {$right - $frame_out + 0.05}] [expr {$y - 4.5}] [expr {$right - $frame_in - 0.05}] [expr {$y - 1.3}]
pin vout metal2 [expr {$vout_right - 2.0}] [expr {$y + $plate_bottom}] $vout_right [expr {$y - 0.7}] 6
tap_metal $ring_left $ring_bottom [expr {$left - $ring_in}] $ring_top
pin vss metal1 $ring_left $ring_bottom [expr {$left - $ring_in}] $ring_top 7

select top cell
gds write build/layout/pump.gds
quit -noprompt
