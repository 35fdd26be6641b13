# xschem can exit non-zero after writing a good netlist, so the netlist itself
# is judged: one .subckt of the cell with its ports in the agreed order.
lassign $argv path cell

set ports {
    esro      {vin d1 d2 d3 d4 g1 g2 g3 g4 vss}
    pump      {vin g1 g2 g3 g4 vout vss}
    clamp     {vout vss}
    reference {vdd vref biasn ready vss noroom}
    pgcomp    {vdd vin_ref biasn ready pg vss noroom}
}

if {![file exists $path]} {
    puts stderr "$path: no netlist written"
    exit 1
}
set handle [open $path]
set text [read $handle]
close $handle
regsub -all {\n\+} $text { } text

set opens [regexp -all -line -nocase {^\.subckt\s} $text]
set ends [regexp -all -line -nocase {^\.ends} $text]
if {$opens != 1 || $ends != 1} {
    puts stderr "$path: expected one .subckt and one .ends"
    exit 1
}
regexp -line -nocase {^\.subckt\s+(\S+)\s*(.*)$} $text -> name pins
set pins [string trim $pins]
if {$name ne $cell || $pins ne [dict get $ports $cell]} {
    puts stderr "$path: .subckt $name $pins, expected $cell [dict get $ports $cell]"
    exit 1
}
if {[regexp -line -nocase {^\*\*\s*(error|warning).*$} $text line]} {
    puts stderr "$path: $line"
    exit 1
}
