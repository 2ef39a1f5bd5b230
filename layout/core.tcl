# breve-loop core layout

set here [file dirname [file normalize [info script]]]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Kit's via2: box of 0.28 um or more, adds the metal2 and metal3 enclosures
proc via2 {x y} {
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    sky130::via2_draw
}

proc port_label {name layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# Draw the two halves as subcells
source [file join $here ota1.tcl]
source [file join $here dac_units.tcl]

load core
box 0 0 0 0

# Place the DAC beside the OTA, top edges aligned so the pads meet the buses
set gap 5.0
set top [expr {max([lindex $ota1_size 1], [lindex $dac_units_size 1])}]
set origin(ota1) [list 0.0 [expr {$top - [lindex $ota1_size 1]}]]
set origin(dac_units) [list [expr {[lindex $ota1_size 0] + $gap}] \
    [expr {$top - [lindex $dac_units_size 1]}]]
foreach cell {ota1 dac_units} {
    lassign $origin($cell) x y
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Collect every pad in the core's coordinates
set ports {VDD VSS BIAS_EN BIAS_ENB IBIAS VCM INP INN OUTP OUTN VGP VCP VCN REFD IP IN}
set joined {VDD VSS BIAS_EN BIAS_ENB}
foreach cell {ota1 dac_units} {
    foreach {name pad} [array get ${cell}_pin] {
        lassign $pad x1 y1 x2 y2
        lassign $origin($cell) dx dy
        lappend pads($name) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
}
foreach name $ports {
    if {![info exists pads($name)]} {
        error "core: no pad for port $name"
    }
}

# Join the shared nets on metal3 buses above both halves
set bus_pitch 2.0
set bus_width 0.8
set index 0
foreach name $joined {
    set y1 [expr {$top + 1.5 + $index * $bus_pitch}]
    set y2 [expr {$y1 + $bus_width}]
    set bus($name) [list $y1 $y2]
    set xs {}
    foreach pad $pads($name) {
        lassign $pad x1 py1 x2 py2
        lappend xs $x1 $x2
        rect metal2 $x1 $py1 $x2 $y2
        via2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
    rect metal3 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    incr index
}

# Run every other port up past the buses
set stub_top [expr {$top + 1.5 + [llength $joined] * $bus_pitch + 1.0}]
foreach name $ports {
    if {$name in $joined} continue
    foreach pad $pads($name) {
        lassign $pad x1 y1 x2 y2
        rect metal2 $x1 $y1 $x2 $stub_top
    }
}

# Label the ports in the top cell, in the schematic's order
foreach name $ports {
    lassign [lindex $pads($name) 0] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$name in $joined} {
        lassign $bus($name) b1 b2
        port_label $name metal3 [expr {$x1 + 0.3}] [expr {($b1 + $b2) / 2.0}]
    } else {
        port_label $name metal2 $x [expr {$stub_top - 0.3}]
    }
}

select top cell
writeall force
gds write core.gds
quit -noprompt
