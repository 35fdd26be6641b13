# Helpers shared by the pump and clamp scripts. Coordinates are in um;
# Magic works here in internal units of 5 nm.
proc um {x} {return [expr {round($x * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Places a kit device with its own origin at (x, y) in um.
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
