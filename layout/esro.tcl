# SIZES
# These must equal the sizes in xschem/esro.sch, which LVS compares.
set device_width 36       ;# total W of each ring device (um)
set device_length 0.9
set device_fingers 18
set quad_res_width 1.41   ;# R1 (d1 to d3) and R2 (d2 to d4)
set quad_res_length 8
set star_res_width 0.69   ;# R3, star to vss
set star_res_length 8
set star_cap_width 7      ;# C1 to C4, drain to star
set star_cap_length 7
set kick_cap_width 7      ;# C5 and C6, vin to g1 and g3
set kick_cap_length 7

# SPACING (um)
set column_gap 4.0        ;# between the left and right device columns
set band_gap 1.5          ;# between a device row and the star band
set outer_gap 2.0         ;# between a device row and its outer band
set part_gap 1.2          ;# between parts in a band
set trunk_offset 2.0      ;# block edge to the first trunk
set trunk_pitch 2.0       ;# wide enough that a drain and gate trunk barely couple
set trunk_width 0.4
set edge_margin 2.0       ;# top part to the pad edge

set work_dir build/layout/esro_cells
set saved_cells {}
file mkdir $work_dir

# HELPERS
# Coordinates are in um; Magic works here in internal units of 5 nm.
proc u {value} {
    return [expr {round($value / 0.005)}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Quadrant frame: everything is drawn for the top-left device (M1) and
# mirrored about the block centre by the current signs.
set sx 1
set sy 1

proc qbox {layer x1 y1 x2 y2} {
    global sx sy
    paint_box $layer [expr {$sx * $x1}] [expr {$sy * $y1}] \
        [expr {$sx * $x2}] [expr {$sy * $y2}]
}

proc orientation {} {
    global sx sy
    return [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} "$sx,$sy"]
}

# Vias centred on a point, each with its landing pads; pads cover the
# directional enclosures and the minimum metal areas.
proc qvia {x y from to} {
    set layers {m1 m2 m3 m4}
    set cuts {via1 0.26 via2 0.28 via3 0.32}
    set pads {m1 0.40 m2 0.40 m3 0.50 m4 0.50}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i <= $last} {incr i} {
        set half [expr {[dict get $pads [lindex $layers $i]] / 2.0}]
        qbox [lindex $layers $i] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set i $first} {$i < $last} {incr i} {
        set name [lindex [dict keys $cuts] $i]
        set half [expr {[dict get $cuts $name] / 2.0}]
        qbox $name [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Rectangles of one layer and the fixed bounding box of a generated cell,
# read back from its saved .mag file (um, cell coordinates).
proc cell_rects {cell layer} {
    global work_dir
    set handle [open [file join $work_dir $cell.mag]]
    set inside 0
    set rects {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $rects
}

proc cell_bbox {cell} {
    global work_dir
    set handle [open [file join $work_dir $cell.mag]]
    set text [read $handle]
    close $handle
    if {![regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2]} {
        error "no FIXED_BBOX in $cell"
    }
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
        [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Generates one device, keeps its cell definition and removes the instance.
# The cell is saved under build/ so that its geometry can be read back.
proc generate {device args} {
    global work_dir saved_cells
    box values 0 0 0 0
    magic::gencell sky130::$device scratch {*}$args
    set cell [lindex [instance list celldef scratch] 0]
    select cell scratch
    delete
    # Two devices of equal sizes share one cell, which is saved once.
    if {$cell ni $saved_cells} {
        lappend saved_cells $cell
        cellname filepath $cell $work_dir
        load $cell
        save
        load esro
    }
    return $cell
}

proc place {cell x y} {
    global sx sy
    getcell $cell [orientation] child 0 0 parent [u [expr {$sx * $x}]] [u [expr {$sy * $y}]]
    select clear
}

proc res_generator {width} {
    set name sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    if {$name ni {sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_0p69
            sky130_fd_pr__res_high_po_1p41 sky130_fd_pr__res_high_po_2p85
            sky130_fd_pr__res_high_po_5p73}} {
        error "res_high_po comes in widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, not $width"
    }
    return $name
}

proc pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    select clear
}

# CELLS
drc off
snap internal
load esro -quiet

set finger_width [expr {double($device_width) / $device_fingers}]
set device [generate sky130_fd_pr__nfet_03v3_nvt w $finger_width l $device_length \
    nf $device_fingers guard 1 topc 1 botc 0 viagb 100]
set quad_res [generate [res_generator $quad_res_width] w $quad_res_width l $quad_res_length]
set star_res [generate [res_generator $star_res_width] w $star_res_width l $star_res_length]
set star_cap [generate sky130_fd_pr__cap_mim_m3_1 w $star_cap_width l $star_cap_length]
set kick_cap [generate sky130_fd_pr__cap_mim_m3_1 w $kick_cap_width l $kick_cap_length]

# Device features in its own coordinates: source and drain columns, gate
# contacts on top, the guard ring's metal on the bottom side.
set columns [lsort -real -index 0 [cell_rects $device mvndiffc]]
lassign [bounds $columns] - diff_y1 - diff_y2
set diff_y [expr {($diff_y1 + $diff_y2) / 2.0}]
lassign [bounds [cell_rects $device polycont]] - gate_y1 gate_x2 gate_y2
set gate_x2 [expr {$gate_x2 + 0.06}]
set gate_y [expr {($gate_y1 + $gate_y2) / 2.0}]
set guard {}
foreach r [cell_rects $device metal1] {
    if {[lindex $r 3] < $diff_y1} {lappend guard $r}
}
lassign [bounds $guard] guard_x1 guard_y1 guard_x2 guard_y2
lassign [cell_bbox $device] device_x1 device_y1 device_x2 device_y2

# Resistors are drawn along y and placed turned by 90 degrees, so their
# terminals lie at +-end along x.
proc res_end {cell} {
    set ends [cell_rects $cell viali]
    lassign [bounds $ends] - - - y2
    lassign [lindex $ends 0] - a - b
    return [expr {$y2 - ($b - $a) / 2.0}]
}
set quad_end [res_end $quad_res]
set star_end [res_end $star_res]
lassign [cell_bbox $star_res] - - star_res_half_width star_res_half_length

# MIM cell: metal3 plate extent and the top plate contact
lassign [bounds [cell_rects $star_cap metal3]] - - star_cap_half_x star_cap_half_y
lassign [bounds [cell_rects $star_cap mimcapcontact]] top_x1 top_y1 top_x2 top_y2
set star_top_x [expr {($top_x1 + $top_x2) / 2.0}]
lassign [bounds [cell_rects $kick_cap metal3]] - - kick_cap_half_x kick_cap_half_y
lassign [bounds [cell_rects $kick_cap mimcapcontact]] top_x1 top_y1 top_x2 top_y2
set kick_top_x [expr {($top_x1 + $top_x2) / 2.0}]
set kick_top_y1 $top_y1

# FLOORPLAN
# Star band in the middle: C1 C2 R3 C4 C3 from left to right, so that each
# top device's cap is outer and each bottom device's cap is inner.
set star_half [expr {max($star_cap_half_y, $star_res_half_width)}]
set inner_cap_x [expr {-($star_res_half_length + $part_gap + $star_cap_half_x)}]
set outer_cap_x [expr {$inner_cap_x - 2 * $star_cap_half_x - $part_gap}]
set band_half_width [expr {-$outer_cap_x + $star_cap_half_x}]
set device_span [expr {$device_x2 - $device_x1}]
set column_gap [expr {max($column_gap, 2 * ($band_half_width - $device_span))}]

set device_x [expr {-$column_gap / 2.0 - $device_x2}]
set device_y [expr {$star_half + $band_gap - $device_y1}]
set device_top [expr {$device_y + $device_y2}]
set block_x [expr {$device_x + $device_x1}]   ;# outer edge, left side

set drain_y [expr {$device_y + $diff_y}]
set gate_y [expr {$device_y + $gate_y}]

# The gate's via to the kick cap sits above the gate bar, clear of the
# source and drain strips, and its metal3 keeps 1.34 um from the cap (capm.11).
set kick_via_y [expr {$gate_y + 0.3}]
set kick_bottom [expr {max($device_top + $outer_gap, $kick_via_y + 0.25 + 1.6)}]
set outer_y [expr {$kick_bottom + $kick_cap_half_y}]
set kick_x [expr {$block_x + $kick_cap_half_x}]
set pad_y [expr {$outer_y + $kick_cap_half_y + $edge_margin}]

# Trunks, inner to outer: d2 g2 d1 g1 on the left, d4 g4 d3 g3 on the right.
# A top device's trunk lies further out by the row spacing of its exit, so
# every drain route and every gate route has one length and one bend.
set trunk_d_bottom [expr {$block_x - $trunk_offset}]
set trunk_g_bottom [expr {$trunk_d_bottom - $trunk_pitch}]
set trunk_d_top [expr {$trunk_d_bottom - 2 * $drain_y}]
set trunk_g_top [expr {$trunk_g_bottom - 2 * $gate_y}]
if {$trunk_g_top > $trunk_d_top - $trunk_pitch} {
    error "gate and drain trunks of the top devices overlap"
}
set trunk_vss [expr {$trunk_g_top - $trunk_pitch}]

# DEVICES AND THEIR WIRING
# Quadrants: M1 top left, M2 bottom left, M3 top right, M4 bottom right.
set half_trunk [expr {$trunk_width / 2.0}]
foreach {sx sy} {1 1 1 -1 -1 1 -1 -1} {
    place $device $device_x $device_y
    set top [expr {$sy > 0}]
    set drain_trunk [expr {$top ? $trunk_d_top : $trunk_d_bottom}]
    set gate_trunk [expr {$top ? $trunk_g_top : $trunk_g_bottom}]

    # sources to the guard ring, drains to a metal2 bar
    set drains {}
    for {set i 0} {$i < [llength $columns]} {incr i} {
        lassign [lindex $columns $i] x1 - x2 -
        set x [expr {$device_x + ($x1 + $x2) / 2.0}]
        if {$i % 2 == 0} {
            qbox m1 [expr {$x - 0.115}] [expr {$device_y + $guard_y2}] \
                [expr {$x + 0.115}] [expr {$device_y + $diff_y1}]
        } else {
            lappend drains $x
            qbox m1 [expr {$x - 0.16}] [expr {$drain_y - 0.42}] \
                [expr {$x + 0.16}] [expr {$drain_y + 0.42}]
            qbox via1 [expr {$x - 0.13}] [expr {$drain_y - 0.36}] \
                [expr {$x + 0.13}] [expr {$drain_y + 0.36}]
        }
    }
    set inner_drain [expr {[lindex $drains end] + 0.2}]

    # drain bar and stub to its trunk, reaching the resistor and cap branches
    set quad_x [expr {-$quad_end}]
    set cap_x [expr {$top ? $outer_cap_x : $inner_cap_x}]
    set branch_x [expr {$cap_x + $star_top_x}]
    set bar_end [expr {max($inner_drain, $quad_x + 0.2, $branch_x + 0.25)}]
    qbox m2 $drain_trunk [expr {$drain_y - 0.45}] $bar_end [expr {$drain_y + 0.45}]
    qvia $drain_trunk $drain_y m2 m3

    # gate bar and stub to its trunk
    qbox m1 $gate_trunk [expr {$gate_y - 0.115}] [expr {$device_x + $gate_x2}] [expr {$gate_y + 0.115}]
    qvia $gate_trunk $gate_y m1 m3

    # trunks north to the pad edge, from either row
    foreach {trunk y} [list $drain_trunk $drain_y $gate_trunk $gate_y] {
        paint_box m3 [expr {$sx * ($trunk - $half_trunk)}] [expr {$sy * $y - 0.25}] \
            [expr {$sx * ($trunk + $half_trunk)}] $pad_y
    }

    # star cap under or over the device, drain to its top plate
    place $star_cap $cap_x 0
    qvia $branch_x $drain_y m2 m4
    qbox m4 [expr {$branch_x - 0.5}] 0 [expr {$branch_x + 0.5}] [expr {$drain_y + 0.25}]

    # quadrature resistor end, to the drain bar
    qvia $quad_x $outer_y m1 m2
    qbox m2 [expr {$quad_x - 0.2}] $drain_y [expr {$quad_x + 0.2}] $outer_y

    # vss straps from the guard ring to the band centre and across the
    # column gap, so that no part of vss joins only through the substrate
    set strap_x [expr {$device_x + $guard_x1}]
    qbox m1 $strap_x 0 [expr {$strap_x + 0.5}] [expr {$device_y + $guard_y2}]
    qbox m1 [expr {$device_x + $guard_x2 - 0.5}] [expr {$device_y + $guard_y1}] \
        0 [expr {$device_y + $guard_y2}]

    # kick cap over each top device, gate to its top plate
    if {$top} {
        place $kick_cap $kick_x $outer_y
        set kick_branch [expr {$kick_x + $kick_top_x}]
        qbox m1 [expr {$kick_branch - 0.2}] $gate_y [expr {$kick_branch + 0.2}] $kick_via_y
        qvia $kick_branch $kick_via_y m1 m4
        qbox m4 [expr {$kick_branch - 0.5}] [expr {$kick_via_y - 0.25}] \
            [expr {$kick_branch + 0.5}] [expr {$outer_y + $kick_top_y1 + 0.5}]
    }
}
set sx 1
set sy 1

# QUADRATURE RESISTORS
# R1 over the top row, R2 under the bottom row, both straight.
getcell $quad_res 90 child 0 0 parent 0 [u $outer_y]
select clear
getcell $quad_res 90 child 0 0 parent 0 [u [expr {-$outer_y}]]
select clear

# STAR
getcell $star_res 90 child 0 0 parent 0 0
select clear
paint_box m3 [expr {$outer_cap_x - $star_cap_half_x}] -1.0 \
    [expr {-$outer_cap_x + $star_cap_half_x}] 1.0
qvia [expr {-$star_end}] 0 m1 m3

# R3's far end to the guard ring of M3
set guard_right [expr {-($device_x + $guard_x2)}]
set guard_row [expr {$device_y + ($guard_y1 + $guard_y2) / 2.0}]
paint_box m1 [expr {$star_end - 0.2}] 0 [expr {$star_end + 0.2}] $guard_row
paint_box m1 [expr {$star_end - 0.2}] [expr {$guard_row - 0.2}] $guard_right [expr {$guard_row + 0.2}]

# vss to a trunk on each side, so that both sides load alike
foreach sx {1 -1} {
    qbox m1 $trunk_vss -0.25 [expr {$device_x + $guard_x1 + 0.5}] 0.25
    qvia $trunk_vss 0 m1 m3
    qbox m3 [expr {$trunk_vss - $half_trunk}] -0.25 [expr {$trunk_vss + $half_trunk}] $pad_y
}
set sx 1

# vin across the kick caps' bottom plates and up to the pad edge
set vin_y [expr {$outer_y + $kick_cap_half_y}]
paint_box m3 [expr {$kick_x - $kick_cap_half_x}] [expr {$vin_y - 1.0}] \
    [expr {-$kick_x + $kick_cap_half_x}] $vin_y
paint_box m3 -0.5 $vin_y 0.5 $pad_y

# PINS
set pin_low [expr {$pad_y - 0.5}]
foreach {side drain_top gate_top drain_bottom gate_bottom} {1 d1 g1 d2 g2 -1 d3 g3 d4 g4} {
    foreach {name x} [list $drain_top $trunk_d_top $gate_top $trunk_g_top \
            $drain_bottom $trunk_d_bottom $gate_bottom $trunk_g_bottom] {
        set x [expr {$side * $x}]
        pin $name m3 [expr {$x - $half_trunk}] $pin_low [expr {$x + $half_trunk}] $pad_y
    }
}
pin vss m3 [expr {$trunk_vss - $half_trunk}] $pin_low [expr {$trunk_vss + $half_trunk}] $pad_y
pin vin m3 -0.5 $pin_low 0.5 $pad_y

# Route lengths from the device edge to the pad edge, for the log
foreach {row sign drain_trunk gate_trunk} [list top 1 $trunk_d_top $trunk_g_top \
        bottom -1 $trunk_d_bottom $trunk_g_bottom] {
    puts [format "esro %s row: drain route %.2f um, gate route %.2f um" $row \
        [expr {$block_x - $drain_trunk + $pad_y - $sign * $drain_y}] \
        [expr {$block_x - $gate_trunk + $pad_y - $sign * $gate_y}]]
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/esro.gds
quit -noprompt
