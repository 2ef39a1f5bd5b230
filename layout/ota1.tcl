# First OTA layout

# Paint and via helpers
proc ota1_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc ota1_via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

# Coordinates on the 5 nm grid, for the pad table
proc ota1_round {args} {
    lmap v $args {format %.3f [expr {round($v * 200) / 200.0}]}
}

# Paint a vertical metal1 run and list it by net
proc ota1_riser {net x y1 y2} {
    global ota1_risers
    if {$y1 > $y2} {
        lassign [list $y1 $y2] y2 y1
    }
    lappend ota1_risers [list $net $x $y1 $y2]
    ota1_rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Open a channel: gate tracks of the row below, a tie strip, then the
# source and drain tracks of the row above, a metal2 track per net.
# Nets grouped in braces share one track height side by side.
# VSS and VDD land on the channel's tie strip instead of a track.
proc ota1_channel {name gates tap drains} {
    global ota1_y ota1_track ota1_tapped
    set y [expr {$ota1_y + 0.45}]
    foreach group $gates {
        foreach net $group {
            set ota1_track($name:g,$net) $y
        }
        set y [expr {$y + 0.5}]
    }
    if {$tap ne ""} {
        set y [expr {$y + 0.2}]
        set net [expr {$tap eq "p" ? "VSS" : "VDD"}]
        ota1_tap $tap $y
        foreach side {g s} {
            set ota1_track($name:$side,$net) $y
            set ota1_tapped($name:$side,$net) 1
        }
        set y [expr {$y + 0.7}]
    }
    foreach group $drains {
        foreach net $group {
            set ota1_track($name:s,$net) $y
        }
        set y [expr {$y + 0.5}]
    }
    set ota1_y [expr {$y - 0.05}]
}

# Ask for a riser from (x, y) to the net's track; drawn once every channel is placed
proc ota1_link {name net x y} {
    global ota1_links
    lappend ota1_links [list $name $net $x $y]
}

proc ota1_draw_links {} {
    global ota1_links ota1_track ota1_span ota1_tapped
    foreach link $ota1_links {
        lassign $link name net x y
        set yt $ota1_track($name,$net)
        if {[info exists ota1_tapped($name,$net)]} {
            ota1_riser $net $x $yt $y
            continue
        }
        if {$y > $yt} {
            ota1_riser $net $x [expr {$yt - 0.13}] $y
        } else {
            ota1_riser $net $x $y [expr {$yt + 0.13}]
        }
        ota1_via1 $x $yt
        if {[info exists ota1_span($name,$net)]} {
            lassign $ota1_span($name,$net) a b
            set ota1_span($name,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            set ota1_span($name,$net) [list $x $x]
        }
    }
}

# Kit transistor at (x, y) with gate pads on top, each finger's pad joined in metal1.
# Source and drain strips drop to channel "below", the gate rises to channel "above".
# A diode's drain strip, given by its index, joins the gate pads directly.
proc ota1_mos {name model w l nf x y gate nets below above {gatefinger 0} {diode -1}} {
    box position ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc 1 botc 0
    if {[string match pfet* $model]} {
        set dx [expr {$x + 0.18}]
        set dy [expr {$y + 0.31}]
        set pad {0.205 0.435}
        set edge 0.36
    } else {
        set dx $x
        set dy [expr {$y + 0.13}]
        set pad {0.16 0.39}
        set edge 0
    }
    set pitch [expr {$l + 0.29}]
    set top [expr {$dy + $w}]

    # Sources and drains
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i == $diode} continue
        set net [lindex $nets $i]
        ota1_link $below:s $net [expr {$dx + 0.145 + $i * $pitch}] [expr {$dy + 0.1}]
    }

    # Gate pads, the diode strap and the gate riser
    lassign $pad p1 p2
    set x1 [expr {$dx + 0.31}]
    set x2 [expr {$dx + $nf * $pitch - 0.02}]
    if {$diode >= 0} {
        set xd [expr {$dx + 0.145 + $diode * $pitch}]
        ota1_rect metal1 [expr {$xd - 0.115}] [expr {$top - 0.2}] [expr {$xd + 0.115}] [expr {$top + $p2}]
        set x1 [expr {min($x1, $xd)}]
        set x2 [expr {max($x2, $xd)}]
    }
    ota1_rect metal1 $x1 [expr {$top + $p1}] $x2 [expr {$top + $p2}]
    set xg [expr {$dx + 0.29 + $gatefinger * $pitch + $l / 2.0}]
    ota1_link $above:g $gate $xg [expr {$top + $p1 + 0.05}]
    return [expr {$x + $nf * $pitch + 0.29 + $edge}]
}

# One gate contact of the input pair: licon, li, mcon and metal1 pad on the
# poly bar, above the diffusion edge (side 1) or below it (side -1)
proc ota1_gate_contact {x edge side} {
    set y1 [expr {$edge + $side * 0.19}]
    set y2 [expr {$edge + $side * 0.36}]
    set m1 [expr {$edge + $side * 0.16}]
    set m2 [expr {$edge + $side * 0.39}]
    ota1_rect polycont [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
    ota1_rect locali [expr {$x - 0.165}] [expr {min($y1, $y2)}] [expr {$x + 0.165}] [expr {max($y1, $y2)}]
    ota1_rect mcon [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
    ota1_rect metal1 [expr {$x - 0.145}] [expr {min($m1, $m2)}] [expr {$x + 0.145}] [expr {max($m1, $m2)}]
}

# Input pair row: units of four fingers, a dummy finger at each end.
# Each unit's fingers share one poly bar with a single contact, and no poly
# joins two units, so each unit's gate hangs on its own contact.
# A flipped row has its gates below and its sources and drains above, so two
# rows can share a channel; its contacts sit one strip to the left, clear of
# the risers of the row on the other side of that channel.
proc ota1_pair_row {name x y order sd gate flip} {
    global ota1_unit
    set w 12.5
    set l 2
    set units [llength $order]
    set nf [expr {4 * $units + 2}]
    set pitch [expr {$l + 0.29}]
    box position ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w $w l $l nf $nf guard 0 topc 0 botc 0
    set dy [expr {$y + 0.13}]
    set top [expr {$dy + $w}]
    set drain(A) FN
    set drain(B) FP
    set input(A) INP
    set input(B) INN
    if {$flip} {
        set side -1
        set edge $dy
        set ysd [expr {$top - 0.1}]
        set strip 2
    } else {
        set side 1
        set edge $top
        set ysd [expr {$dy + 0.1}]
        set strip 3
    }
    set b1 [expr {$edge + $side * 0.1}]
    set b2 [expr {$edge + $side * 0.44}]
    set yg [expr {$edge + $side * 0.21}]

    # Strips: tail on every odd strip and at both ends, unit drains between
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i == 0 || $i == $nf || $i % 2 == 1} {
            set net TAIL
        } else {
            set net $drain([lindex $order [expr {($i - 1) / 4}]])
        }
        ota1_link $sd $net [expr {$x + 0.145 + $i * $pitch}] $ysd
    }

    # Dummy gates on VSS
    foreach f [list 0 [expr {$nf - 1}]] {
        set x1 [expr {$x + 0.29 + $f * $pitch}]
        set xc [expr {$x1 + $l / 2.0}]
        ota1_rect poly $x1 [expr {min($b1, $b2)}] [expr {$x1 + $l}] [expr {max($b1, $b2)}]
        ota1_gate_contact $xc $edge $side
        ota1_link $gate VSS $xc $yg
    }

    # Unit poly bars and gate risers; the contacts are placed one by one
    for {set u 0} {$u < $units} {incr u} {
        set x1 [expr {$x + 0.29 + (1 + 4 * $u) * $pitch}]
        set x2 [expr {$x1 + 3 * $pitch + $l}]
        ota1_rect poly $x1 [expr {min($b1, $b2)}] $x2 [expr {max($b1, $b2)}]
        set xc [expr {$x + 0.145 + ($strip + 4 * $u) * $pitch}]
        set ota1_unit($name,$u) [list $xc $edge $side]
        ota1_link $gate $input([lindex $order $u]) $xc $yg
    }
    return [expr {$x + $nf * $pitch + 0.29}]
}

proc ota1_unit_contact {name unit} {
    global ota1_unit
    ota1_gate_contact {*}$ota1_unit($name,$unit)
}

# Substrate and well tie strips, drawn once the row widths are known
proc ota1_tap {kind y} {
    global ota1_taps
    lappend ota1_taps [list $kind $y]
}

proc ota1_draw_tap {kind x1 x2 y} {
    set y1 [expr {$y - 0.085}]
    set y2 [expr {$y + 0.085}]
    if {$kind eq "p"} {
        ota1_rect psubdiffcont $x1 $y1 $x2 $y2
        ota1_rect psubdiff [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
    } else {
        ota1_rect nsubdiffcont $x1 $y1 $x2 $y2
        ota1_rect nsubdiff [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
    }
    ota1_rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    ota1_rect mcon $x1 $y1 $x2 $y2
    ota1_rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

proc ota1_draw {} {
    global ota1_y ota1_risers ota1_links ota1_taps ota1_track ota1_span ota1_unit
    global ota1_tapped ota1_trunk ota1_reach ota1_pin ota1_size
    load ota1
    box 0 0 0 0
    set ota1_risers {}
    set ota1_links {}
    set ota1_taps {}
    array unset ota1_track
    array unset ota1_span
    array unset ota1_unit
    array unset ota1_tapped
    array unset ota1_trunk
    array unset ota1_reach
    array unset ota1_pin

    # Trunk columns on the left, VSS innermost so the substrate ties reach it
    set left {VSS TAIL FN FP NBIAS INP NCAS PCAS VCM BIAS_ENB INN}
    set x0 [expr {0.6 + 0.6 * [llength $left]}]
    set i 0
    foreach net $left {
        incr i
        set ota1_trunk($net) [expr {$x0 - 0.6 * $i}]
    }

    # Input pair in four rows, A on INP and B on INN. Rows 2 and 4 are
    # flipped, so rows 1 and 2 share their gate channel, rows 2 and 3 their
    # drain channel, and rows 3 and 4 their gate channel.
    set ota1_y -0.4
    ota1_channel c0 {} p {TAIL FN FP}
    set xpair [expr {$x0 + 0.3}]
    set y $ota1_y
    set xright [ota1_pair_row PAIR1 $xpair $y {A B B A A} c0:s c1:g 0]
    set ota1_y [expr {$y + 0.13 + 12.5 + 0.44}]
    ota1_channel c1 {INP INN VSS} {} {}
    set y [expr {$ota1_y + 0.31}]
    ota1_pair_row PAIR2 $xpair $y {B A A B B} c2:g c1:g 1
    set ota1_y [expr {$y + 0.13 + 12.5 + 0.13}]
    ota1_channel c2 {TAIL FN FP} p {TAIL FN FP}
    set y $ota1_y
    ota1_pair_row PAIR3 $xpair $y {B A A B B} c2:s c3:g 0
    set ota1_y [expr {$y + 0.13 + 12.5 + 0.44}]
    ota1_channel c3 {INP INN VSS} {} {}
    set y [expr {$ota1_y + 0.31}]
    ota1_pair_row PAIR4 $xpair $y {A B B A A} c4:g c3:g 1
    set ota1_y [expr {$y + 0.13 + 12.5 + 0.13}]

    # Gate contacts of the input pair, unit by unit
    ota1_unit_contact PAIR1 0
    ota1_unit_contact PAIR1 1
    ota1_unit_contact PAIR1 2
    ota1_unit_contact PAIR1 3
    ota1_unit_contact PAIR1 4
    ota1_unit_contact PAIR2 0
    ota1_unit_contact PAIR2 1
    ota1_unit_contact PAIR2 2
    ota1_unit_contact PAIR2 3
    ota1_unit_contact PAIR2 4
    ota1_unit_contact PAIR3 0
    ota1_unit_contact PAIR3 1
    ota1_unit_contact PAIR3 2
    ota1_unit_contact PAIR3 3
    ota1_unit_contact PAIR3 4
    ota1_unit_contact PAIR4 0
    ota1_unit_contact PAIR4 1
    ota1_unit_contact PAIR4 2
    ota1_unit_contact PAIR4 3
    ota1_unit_contact PAIR4 4

    # Tail, 19 fingers in two rows of 10 and 9
    ota1_channel c4 {TAIL FN FP} p {TAIL}
    set y $ota1_y
    set ytail $y
    set nets {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend nets [expr {$i % 2 ? "TAIL" : "VSS"}]
    }
    set xupper [ota1_mos MT nfet_01v8 2 4 10 [expr {$x0 + 0.4}] $y NBIAS $nets c4 c5 5]
    set ota1_y [expr {$y + 2.13 + 0.44}]

    # Second tail row with the bias diode and its clamp
    ota1_channel c5 {NBIAS} p {TAIL NBIAS}
    set y $ota1_y
    set nets [lrange $nets 0 9]
    set x [expr {$x0 + 0.4}]
    set x [ota1_mos MCL5 nfet_01v8 0.42 0.5 1 $x $y BIAS_ENB {NBIAS VSS} c5 c6]
    set x [ota1_mos MNB nfet_01v8 2 4 1 [expr {$x + 0.4}] $y NBIAS {NBIAS VSS} c5 c6]
    set x [ota1_mos MT2 nfet_01v8 2 4 9 [expr {$x + 0.4}] $y NBIAS $nets c5 c6 4]
    set xupper [expr {max($xupper, $x)}]
    set ota1_y [expr {$y + 2.13 + 0.44}]

    # Sinks and NMOS cascodes about the cascode diode
    ota1_channel c6 {BIAS_ENB NBIAS} p {{SP SN} OUTP {NCAS OUTN}}
    set y $ota1_y
    set x [expr {$x0 + 0.4}]
    set x [ota1_mos MSP nfet_01v8 2 4 2 $x $y NBIAS {VSS SP VSS} c6 c7]
    set x [ota1_mos MNCP nfet_01v8 2.5 1 4 [expr {$x + 0.4}] $y NCAS {SP OUTP SP OUTP SP} c6 c7 1]
    set x [ota1_mos MNNC nfet_01v8 0.5 15 1 [expr {$x + 0.4}] $y NCAS {NCAS VSS} c6 c7]
    set x [ota1_mos MNCN nfet_01v8 2.5 1 4 [expr {$x + 0.4}] $y NCAS {SN OUTN SN OUTN SN} c6 c7 1]
    set x [ota1_mos MSN nfet_01v8 2 4 2 [expr {$x + 0.4}] $y NBIAS {VSS SN VSS} c6 c7]
    set xupper [expr {max($xupper, $x)}]
    set ota1_y [expr {$y + 2.63 + 0.44}]

    # Common-mode sense pairs and their tails, and the cascode clamp
    ota1_channel c7 {NBIAS NCAS} p {{CSA CSB} CMD {PCAS CMG} NCAS}
    set y $ota1_y
    set x [expr {$x0 + 0.4}]
    set x [ota1_mos MNPC nfet_01v8 1 4 1 $x $y NBIAS {VSS PCAS} c7 c8]
    set x [ota1_mos MAT nfet_01v8 2 4 1 [expr {$x + 0.4}] $y NBIAS {CSA VSS} c7 c8]
    set x [ota1_mos MAO nfet_01v8_lvt 1 4 1 [expr {$x + 0.4}] $y OUTP {CMD CSA} c7 c8]
    set x [ota1_mos MAR nfet_01v8_lvt 1 4 1 [expr {$x + 0.4}] $y VCM {CSA CMG} c7 c8]
    set x [ota1_mos MBR nfet_01v8_lvt 1 4 1 [expr {$x + 0.4}] $y VCM {CMG CSB} c7 c8]
    set x [ota1_mos MBO nfet_01v8_lvt 1 4 1 [expr {$x + 0.4}] $y OUTN {CSB CMD} c7 c8]
    set x [ota1_mos MBT nfet_01v8 2 4 1 [expr {$x + 0.4}] $y NBIAS {VSS CSB} c7 c8]
    set x [ota1_mos MCL6 nfet_01v8 0.42 0.5 1 [expr {$x + 0.4}] $y BIAS_ENB {VSS NCAS} c7 c8]
    set xupper [expr {max($xupper, $x)}]
    set ota1_y [expr {$y + 2.13 + 0.44}]

    # Gate tracks of the NMOS rows, then the n-well
    ota1_channel c8 {NBIAS OUTP {VCM OUTN} BIAS_ENB} {} {}
    set ywell [expr {$ota1_y - 0.15}]
    set ota1_y [expr {$ota1_y - 0.3}]

    # Folding sources in two rows, each split four and three fingers and
    # crossed between the rows
    ota1_channel c9 {} n {FP FN}
    set y $ota1_y
    set x [expr {$x0 + 0.4}]
    set x [ota1_mos MTP_A pfet_01v8 2 6 4 $x $y IBIAS {VDD FP VDD FP VDD} c9 c10 2]
    set x [ota1_mos MTN_B pfet_01v8 2 6 3 [expr {$x + 0.4}] $y IBIAS {FN VDD FN VDD} c9 c10 1]
    set xupper [expr {max($xupper, $x)}]
    set ota1_y [expr {$y + 2.31 + 0.44}]

    ota1_channel c10 {IBIAS} n {FP FN}
    set y $ota1_y
    set x [expr {$x0 + 0.4}]
    set x [ota1_mos MTN_A pfet_01v8 2 6 4 $x $y IBIAS {FN VDD FN VDD FN} c10 c11 2]
    set x [ota1_mos MTP_B pfet_01v8 2 6 3 [expr {$x + 0.4}] $y IBIAS {VDD FP VDD FP} c10 c11 1]
    set xupper [expr {max($xupper, $x)}]
    set ota1_y [expr {$y + 2.31 + 0.44}]

    # NMOS bias source, trim sources about the CMFB diodes, three fingers each
    ota1_channel c11 {IBIAS} n {NBIAS FP FN}
    set y $ota1_y
    set x [expr {$x0 + 0.4}]
    set x [ota1_mos MPN pfet_01v8 2 6 1 $x $y IBIAS {NBIAS VDD} c11 c12]
    set x [ota1_mos MXP_A pfet_01v8_lvt 2 4 3 [expr {$x + 0.4}] $y CMG {VDD FP VDD FP} c11 c12 1]
    set x [ota1_mos MDG pfet_01v8_lvt 2 4 1 [expr {$x + 0.4}] $y CMG {VDD CMG} c11 c12 0 1]
    set x [ota1_mos MDD pfet_01v8_lvt 2 4 1 [expr {$x + 0.4}] $y CMD {CMD VDD} c11 c12 0 0]
    set x [ota1_mos MXN_A pfet_01v8_lvt 2 4 3 [expr {$x + 0.4}] $y CMG {FN VDD FN VDD} c11 c12 1]
    set xupper [expr {max($xupper, $x)}]
    set ota1_y [expr {$y + 2.31 + 0.44}]

    # Other two fingers of each trim source about the PMOS cascode diode,
    # and the bias clamps
    ota1_channel c12 {IBIAS CMG CMD} n {{FN IBIAS} PCAS FP}
    set y $ota1_y
    set x [expr {$x0 + 0.4}]
    set x [ota1_mos MCL2 pfet_01v8 0.42 0.5 1 $x $y BIAS_EN {VDD PCAS} c12 c13]
    set x [ota1_mos MXN_B pfet_01v8_lvt 2 4 2 [expr {$x + 0.4}] $y CMG {FN VDD FN} c12 c13 1]
    set x [ota1_mos MPPC pfet_01v8_lvt 2.2 20 1 [expr {$x + 0.4}] $y PCAS {VDD PCAS} c12 c13]
    set x [ota1_mos MXP_B pfet_01v8_lvt 2 4 2 [expr {$x + 0.4}] $y CMG {VDD FP VDD} c12 c13 1]
    set x [ota1_mos MCL1 pfet_01v8 0.42 0.5 1 [expr {$x + 0.4}] $y BIAS_EN {VDD IBIAS} c12 c13]
    set xupper [expr {max($xupper, $x)}]
    set ota1_y [expr {$y + 2.51 + 0.44}]

    # PMOS cascodes about the bias diode, with the NMOS cascode feed and two clamps
    ota1_channel c13 {BIAS_EN CMG PCAS} n {{NCAS OUTP} {FP OUTN} {FN CMG} CMD}
    set y $ota1_y
    set x [expr {$x0 + 0.4}]
    set x [ota1_mos MPNC pfet_01v8 1 6 1 $x $y IBIAS {VDD NCAS} c13 c14]
    set x [ota1_mos MCP pfet_01v8_lvt 3 1 10 [expr {$x + 0.4}] $y PCAS {FP OUTP FP OUTP FP OUTP FP OUTP FP OUTP FP} c13 c14 5]
    set x [ota1_mos MPB pfet_01v8 2 6 1 [expr {$x + 0.4}] $y IBIAS {VDD IBIAS} c13 c14 0 1]
    set x [ota1_mos MCN pfet_01v8_lvt 3 1 10 [expr {$x + 0.4}] $y PCAS {FN OUTN FN OUTN FN OUTN FN OUTN FN OUTN FN} c13 c14 5]
    set x [ota1_mos MCL3 pfet_01v8 0.42 0.5 1 [expr {$x + 0.4}] $y BIAS_EN {VDD CMG} c13 c14]
    set x [ota1_mos MCL4 pfet_01v8 0.42 0.5 1 [expr {$x + 0.4}] $y BIAS_EN {VDD CMD} c13 c14]
    set xupper [expr {max($xupper, $x)}]
    set ota1_y [expr {$y + 3.31 + 0.44}]
    set ywell_top [expr {$ota1_y + 0.1}]
    ota1_channel c14 {PCAS IBIAS BIAS_EN} {} {}

    # Trunk columns on the right, beside the rows above the input pair.
    # VDD is innermost so the well ties reach it.
    set right {VDD CMG CMD OUTN IBIAS OUTP BIAS_EN}
    set i 0
    foreach net $right {
        set ota1_trunk($net) [expr {$xupper + 0.6 + 0.6 * $i}]
        incr i
    }
    set xcell [expr {max($xright, $xupper + 0.4 + 0.6 * [llength $right])}]

    # Ties and the n-well
    set xa [expr {$x0 + 0.4}]
    foreach tap $ota1_taps {
        lassign $tap kind y
        set xb [expr {($y < $ytail ? $xright : $xupper) - 0.4}]
        ota1_draw_tap $kind $xa $xb $y
        if {$kind eq "p"} {
            ota1_rect metal1 [expr {$ota1_trunk(VSS) - 0.13}] [expr {$y - 0.115}] $xa [expr {$y + 0.115}]
            ota1_rect metal1 $xb [expr {$y - 0.115}] [expr {$xb + 0.35}] [expr {$y + 0.115}]
            lappend ota1_reach(VSS) $y
        } else {
            ota1_rect metal1 $xb [expr {$y - 0.115}] [expr {$ota1_trunk(VDD) + 0.13}] [expr {$y + 0.115}]
            lappend ota1_reach(VDD) $y
        }
    }
    ota1_rect nwell [expr {$x0 - 0.1}] $ywell [expr {$xupper + 0.1}] $ywell_top

    # Risers and tracks, joined to their trunks
    ota1_draw_links
    foreach key [lsort [array names ota1_span]] {
        lassign [split $key ,] name net
        lassign $ota1_span($key) a b
        set yt $ota1_track($name,$net)
        lappend ota1_reach($net) $yt
        if {[info exists ota1_trunk($net)]} {
            set xt $ota1_trunk($net)
            set a [expr {min($a, $xt)}]
            set b [expr {max($b, $xt)}]
            ota1_via1 $xt $yt
        } elseif {[llength $ota1_reach($net)] > 1} {
            error "ota1: net $net spans channels without a trunk"
        }
        foreach used [array names shared $name,$yt,*] {
            lassign $shared($used) c d
            if {$a < $d + 0.4 && $c < $b + 0.4} {
                error "ota1: tracks of $net and [lindex [split $used ,] end] overlap in $name"
            }
        }
        set shared($name,$yt,$net) [list $a $b]
        ota1_rect metal2 [expr {$a - 0.13}] [expr {$yt - 0.15}] [expr {$b + 0.13}] [expr {$yt + 0.15}]
    }

    # Pads on the top edge. A pad sits on its own trunk where the trunks are
    # 3 um apart; each other trunk turns onto a metal2 row and rises to its pad,
    # a left and a right row sharing one height.
    set ports {VDD VSS BIAS_EN BIAS_ENB IBIAS VCM INP INN OUTP OUTN}
    set direct {VSS INP INN VDD OUTP}
    set padx [list VCM [expr {$x0 + 2.4}] BIAS_ENB [expr {$x0 + 5.2}] \
        OUTN [expr {$ota1_trunk(VDD) - 2.8}] IBIAS [expr {$ota1_trunk(VDD) - 5.6}] \
        BIAS_EN [expr {$ota1_trunk(VDD) - 8.4}]]
    set padrows {{VCM OUTN} {BIAS_ENB IBIAS} BIAS_EN}
    set yrow [expr {$ota1_y + 0.05}]
    set ytop [expr {$yrow + 0.5 * [llength $padrows] + 0.65}]
    foreach group $padrows {
        foreach net $group {
            set xp [dict get $padx $net]
            set xt $ota1_trunk($net)
            lappend ota1_reach($net) $yrow
            ota1_via1 $xt $yrow
            ota1_via1 $xp $yrow
            ota1_rect metal2 [expr {min($xt, $xp) - 0.13}] [expr {$yrow - 0.15}] [expr {max($xt, $xp) + 0.13}] [expr {$yrow + 0.15}]
            ota1_riser $net $xp [expr {$yrow - 0.13}] [expr {$ytop - 0.27}]
            ota1_via1 $xp [expr {$ytop - 0.4}]
            set ota1_pin($net) [ota1_round [expr {$xp - 0.4}] [expr {$ytop - 0.8}] [expr {$xp + 0.4}] $ytop]
        }
        set yrow [expr {$yrow + 0.5}]
    }
    foreach net $direct {
        set xp $ota1_trunk($net)
        lappend ota1_reach($net) [expr {$ytop - 0.27}]
        ota1_via1 $xp [expr {$ytop - 0.4}]
        set ota1_pin($net) [ota1_round [expr {$xp - 0.4}] [expr {$ytop - 0.8}] [expr {$xp + 0.4}] $ytop]
    }
    foreach net $ports {
        ota1_rect metal2 {*}$ota1_pin($net)
    }
    set ota1_size [ota1_round $xcell $ytop]

    # Trunks
    foreach net [array names ota1_trunk] {
        set ys [lsort -real $ota1_reach($net)]
        if {$net in $right && [lindex $ys 0] < $ytail} {
            error "ota1: trunk $net reaches down beside the input pair"
        }
        ota1_riser $net $ota1_trunk($net) [expr {[lindex $ys 0] - 0.13}] [expr {[lindex $ys end] + 0.13}]
    }

    # Port labels on the pads, in the order of the subcircuit
    foreach net $ports {
        lassign $ota1_pin($net) x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $net c metal2
        port make
    }
}

ota1_draw
