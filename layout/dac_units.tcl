# DAC unit sources

# Paint helpers

# Snap to the 5 nm grid
proc du_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc du_rect {layer x1 y1 x2 y2} {
    box [du_snap $x1]um [du_snap $y1]um [du_snap $x2]um [du_snap $y2]um
    paint $layer
}

proc du_hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    du_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc du_vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    du_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place the kit's via1, which needs a 0.26 um box
proc du_via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

# Drop a terminal to its track
proc du_drop {x yfrom ytrack} {
    if {$ytrack < $yfrom} {
        du_rect metal1 [expr {$x - 0.115}] [expr {$ytrack - 0.13}] [expr {$x + 0.115}] $yfrom
    } else {
        du_rect metal1 [expr {$x - 0.115}] $yfrom [expr {$x + 0.115}] [expr {$ytrack + 0.13}]
    }
    du_via1 $x $ytrack
}

# Draw a horizontal tap strip
proc du_tap {kind x1 x2 y} {
    set diff [expr {$kind eq "psc" ? "psd" : "nsd"}]
    du_rect $kind $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    du_rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    du_rect $diff [expr {$x1 - 0.12}] [expr {$y - 0.125}] [expr {$x2 + 0.12}] [expr {$y + 0.125}]
    du_rect viali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    du_rect metal1 [expr {$x1 - 0.1}] [expr {$y - 0.2}] [expr {$x2 + 0.1}] [expr {$y + 0.2}]
}

# Draw a vertical tap strip
proc du_vtap {kind x y1 y2} {
    set diff [expr {$kind eq "psc" ? "psd" : "nsd"}]
    du_rect $kind [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    du_rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    du_rect $diff [expr {$x - 0.125}] [expr {$y1 - 0.12}] [expr {$x + 0.125}] [expr {$y2 + 0.12}]
    du_rect viali [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    du_rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.1}] [expr {$x + 0.15}] [expr {$y2 + 0.1}]
}

# Place a kit device by its origin
proc du_device {name cx cy offset gencell} {
    box position [du_snap [expr {$cx - [lindex $offset 0]}]]um [du_snap [expr {$cy - [lindex $offset 1]}]]um
    magic::gencell sky130::[lindex $gencell 0] $name {*}[lrange $gencell 1 end]
}

proc du_pmain {name cx cy} {
    du_device $name $cx $cy {2.47 2.49} \
        {sky130_fd_pr__pfet_01v8 w 4 l 4 nf 1 guard 0 topc 1 botc 0}
}

proc du_pcasc {name cx cy} {
    du_device $name $cx $cy {0.97 1.32} \
        {sky130_fd_pr__pfet_01v8_lvt w 2 l 1 nf 1 guard 0 topc 0 botc 1}
}

proc du_nmain {name cx cy top} {
    if {$top} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    du_device $name $cx $cy {10.29 5.285} \
        [concat {sky130_fd_pr__nfet_01v8 w 10 l 20 nf 1 guard 0} $contacts]
}

proc du_ncasc {name cx cy} {
    du_device $name $cx $cy {0.79 2.285} \
        {sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0 topc 1 botc 0}
}

proc du_nclamp {name cx cy} {
    du_device $name $cx $cy {0.54 0.495} \
        {sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0}
}

proc du_strip {name cx cy} {
    du_device $name $cx $cy {0.175 15.13} \
        {sky130_fd_pr__res_high_po_0p35 w 0.35 l 26.1 guard 0}
}

proc du_port {name layer x1 y1 x2 y2} {
    box [du_snap $x1]um [du_snap $y1]um [du_snap $x2]um [du_snap $y2]um
    label $name c $layer
    port make
}

proc du_draw {} {
global dac_units_pin dac_units_size

load dac_units
# Without a box, gencell places nothing in batch mode.
box 0 0 0 0

# Assign the left channel
set channel {IN VCN BIAS_ENB GN RSR PSR P2SR VGP VCP REFD IP RDS PDS P2DS}
set index 0
foreach net $channel {
    set chx($net) [expr {0.4 + 0.5 * $index}]
    incr index
}

# Stack VDD (metal1) under VSS (metal2) on the right
set vddx 75.6
set vssx 75.6

# Lay out the NMOS rows
# The rows are MDN1, MNREF MN, MN MNREF, MDN2. The lower two are shifted right
# by 0.7 um so their strips pass the upper row's strips in the shared track
# band. The shift moves both devices alike, so they keep one centroid.
set yrail_bottom 0.6
set yd2 6.4
set yr2 [expr {$yd2 + 11.06}]
set yr1 [expr {$yr2 + 12.85}]
set yd1 [expr {$yr1 + 11.06}]
set yrail_top [expr {$yd1 + 5.9}]
set xn 18.2
set shift 0.7
set pitchn 21.2

set track(NRSR) [expr {$yr1 - 5.7}]
set track(NSR)  [expr {$yr1 - 6.2}]
set track(NRDS) [expr {$yr1 - 6.7}]
set track(NDS)  [expr {$yr1 - 7.2}]
set gn_upper [expr {$yr1 + 5.45}]
set gn_lower [expr {$yr2 - 5.45}]

# Draw the upper active row
foreach {column name source drain} {0 MNREF_1 NRSR NRDS 1 MN_1 NSR NDS} {
    set cx [expr {$xn + $pitchn * $column}]
    du_nmain $name $cx $yr1 1
    du_rect metal1 [expr {$cx - 0.2}] [expr {$yr1 + 5.005}] [expr {$cx + 0.2}] [expr {$yr1 + 5.6}]
    du_via1 $cx $gn_upper
    du_drop [expr {$cx - 10.145}] [expr {$yr1 - 5.1}] $track($source)
    du_drop [expr {$cx + 10.145}] [expr {$yr1 - 5.1}] $track($drain)
}

# Draw the lower active row
foreach {column name source drain} {0 MN_2 NSR NDS 1 MNREF_2 NRSR NRDS} {
    set cx [expr {$xn + $shift + $pitchn * $column}]
    du_nmain $name $cx $yr2 0
    du_rect metal1 [expr {$cx - 0.2}] [expr {$yr2 - 5.6}] [expr {$cx + 0.2}] [expr {$yr2 - 5.005}]
    du_via1 $cx $gn_lower
    du_drop [expr {$cx - 10.145}] [expr {$yr2 + 5.1}] $track($source)
    du_drop [expr {$cx + 10.145}] [expr {$yr2 + 5.1}] $track($drain)
}

# Tie the dummy rows to VSS
foreach column {0 1} {
    du_nmain MDN1_[expr {$column + 1}] [expr {$xn + $pitchn * $column}] $yd1 1
    du_nmain MDN2_[expr {$column + 1}] [expr {$xn + $shift + $pitchn * $column}] $yd2 0
}
du_rect metal1 [expr {$xn - 10.26}] [expr {$yd1 - 5.155}] [expr {$xn + $pitchn + 10.26}] $yrail_top
du_rect metal1 [expr {$xn + $shift - 10.26}] $yrail_bottom [expr {$xn + $shift + $pitchn + 10.26}] [expr {$yd2 + 5.155}]

# Draw the NMOS rails
set nleft [expr {$xn - 10.4}]
set nright [expr {$xn + $shift + $pitchn + 10.4}]
du_tap psc [expr {$nleft + 0.3}] [expr {$nright - 0.3}] $yrail_bottom
du_tap psc [expr {$nleft + 0.3}] 64.6 $yrail_top

# Add ties within latch-up reach
set tapx_left 7.4
set tapx_right [expr {$nright + 1.0}]
du_vtap psc $tapx_left [expr {$yrail_bottom + 0.5}] [expr {$yrail_top - 0.5}]
du_vtap psc $tapx_right [expr {$yr2 - 6.0}] [expr {$yrail_top - 1.0}]
du_rect metal1 [expr {$tapx_left - 0.15}] [expr {$yrail_bottom - 0.2}] [expr {$nleft + 0.5}] [expr {$yrail_bottom + 0.2}]
du_rect metal1 [expr {$tapx_left - 0.15}] [expr {$yrail_top - 0.2}] [expr {$nleft + 0.5}] [expr {$yrail_top + 0.2}]
du_vwire metal1 $tapx_right [expr {$yrail_top - 1.2}] $yrail_top
set ymid [expr {($yr1 + $yr2) / 2.0}]
du_rect psc $tapx_left [expr {$ymid - 0.085}] $tapx_right [expr {$ymid + 0.085}]
du_rect li $tapx_left [expr {$ymid - 0.085}] $tapx_right [expr {$ymid + 0.085}]
du_rect psd $tapx_left [expr {$ymid - 0.125}] $tapx_right [expr {$ymid + 0.125}]

foreach y [list $yrail_bottom $yrail_top] {
    du_via1 [expr {$nright + 0.6}] $y
    du_rect metal1 [expr {$nright - 0.3}] [expr {$y - 0.2}] [expr {$nright + 0.8}] [expr {$y + 0.2}]
    du_hwire metal2 $y [expr {$nright + 0.4}] [expr {$vssx + 0.3}]
}

# Draw the NMOS cascodes
set ycn [expr {$yr1 - 3.05}]
set track(GN) [expr {$yr1 - 8.15}]
set track(IN) [expr {$yr1 - 8.75}]
set vcn_y [expr {$ycn + 2.45}]
set index 0
foreach {name source drain} {MNREFC_1 NRDS GN MNC_1 NDS IN MNC_2 NDS IN MNREFC_2 NRDS GN} {
    set cx [expr {56.1 + 2.0 * $index}]
    du_ncasc $name $cx $ycn
    du_rect metal1 [expr {$cx - 0.2}] [expr {$ycn + 2.005}] [expr {$cx + 0.2}] [expr {$ycn + 2.6}]
    du_via1 $cx $vcn_y
    du_drop [expr {$cx - 0.645}] [expr {$ycn - 2.1}] $track($source)
    du_drop [expr {$cx + 0.645}] [expr {$ycn - 2.1}] $track($drain)
    incr index
}

# Draw the power-down clamp
set xclamp 68.1
set yclamp $ycn
set enb_y [expr {$yclamp + 1.1}]
set track(VSSCLAMP) [expr {$yr1 - 9.35}]
du_nclamp MCLG $xclamp $yclamp
du_rect metal1 [expr {$xclamp - 0.2}] [expr {$yclamp + 0.215}] [expr {$xclamp + 0.2}] [expr {$enb_y + 0.15}]
du_via1 $xclamp $enb_y
du_drop [expr {$xclamp - 0.395}] [expr {$yclamp - 0.3}] $track(VSSCLAMP)
du_drop [expr {$xclamp + 0.395}] [expr {$yclamp - 0.3}] $track(GN)
du_hwire metal2 $track(VSSCLAMP) [expr {$xclamp - 0.6}] [expr {$vssx + 0.3}]
set tapx_clamp [expr {$xclamp - 1.2}]
du_vtap psc $tapx_clamp [expr {$yclamp - 2.0}] [expr {$yclamp + 0.5}]
du_rect metal1 $tapx_clamp [expr {$yclamp - 1.65}] [expr {$xclamp - 0.28}] [expr {$yclamp - 1.35}]

# Run the NMOS tracks
du_hwire metal2 $gn_upper $chx(GN) [expr {$xn + $pitchn + 0.2}]
du_hwire metal2 $gn_lower $chx(GN) [expr {$xn + $shift + $pitchn + 0.2}]
du_hwire metal2 $track(NRDS) [expr {$xn - 10.3}] [expr {56.1 + 6.0 - 0.5}]
du_hwire metal2 $track(NDS) [expr {$xn - 10.3}] [expr {56.1 + 4.0 - 0.5}]
du_hwire metal2 $track(GN) $chx(GN) [expr {$xclamp + 0.6}]
du_hwire metal2 $track(IN) $chx(IN) [expr {56.1 + 4.0 + 0.8}]
du_hwire metal2 $vcn_y $chx(VCN) [expr {56.1 + 6.0 + 0.2}]
du_hwire metal2 $enb_y $chx(BIAS_ENB) [expr {$xclamp + 0.2}]
foreach net {GN IN VCN BIAS_ENB} y [list $gn_lower $track(IN) $vcn_y $enb_y] {
    du_via1 $chx($net) $y
}
du_via1 $chx(GN) $gn_upper
du_via1 $chx(GN) $track(GN)

# Order the degeneration strips
set quarter {P Q M N P Q M N P Q M N}
set half [concat $quarter R $quarter R $quarter]
set order [concat D $half R [lreverse $half] D]
set nstrips [llength $order]
set xr 8.6
set pitchr 0.83

# List each string's strips
foreach group {P Q M N R} { set strips($group) {} }
for {set s 0} {$s < $nstrips} {incr s} {
    set group [lindex $order $s]
    if {$group ne "D"} { lappend strips($group) $s }
}
set strips(M) [lreverse $strips(M)]
set strips(N) [lreverse $strips(N)]
set string_def {
    P RDP top VDD PSR
    Q RDQ top VDD P2SR
    M RDM bottom NRSR VSS
    N RDN bottom NSR VSS
    R RDR top RSR VDD
}

# Collect links and terminals
set links(top) {}
set links(bottom) {}
set terminals(top) {}
set terminals(bottom) {}
foreach {group prefix first_end first_net last_net} $string_def {
    set list $strips($group)
    set count [llength $list]
    set end $first_end
    lappend terminals($end) [lindex $list 0] $first_net
    for {set k 0} {$k < $count} {incr k} {
        set other [expr {$end eq "top" ? "bottom" : "top"}]
        if {$k < $count - 1} {
            set a [lindex $list $k]
            set b [lindex $list [expr {$k + 1}]]
            if {$a > $b} { set t $a; set a $b; set b $t }
            lappend links($other) [list $a $b]
        } else {
            lappend terminals($other) [lindex $list $k] $last_net
        }
        set end $other
    }
}

# Assign link tracks
foreach end {top bottom} {
    set sorted [lsort -integer -index 0 $links($end)]
    set free {}
    set assigned($end) {}
    foreach link $sorted {
        set a [lindex $link 0]
        set b [lindex $link 1]
        set t 0
        while {$t < [llength $free] && [lindex $free $t] >= $a} { incr t }
        if {$t == [llength $free]} { lappend free $b } else { lset free $t $b }
        lappend assigned($end) [list $a $b $t]
    }
    set ntracks($end) [llength $free]
}

# Place the array and its channels
set yjb [expr {$yrail_top + 0.5}]
for {set k 0} {$k < $ntracks(bottom)} {incr k} {
    set btrack($k) [expr {$yjb + 0.5 * ($k + 1)}]
}
set yr [expr {$btrack([expr {$ntracks(bottom) - 1}]) + 0.55 + 15.1}]
for {set k 0} {$k < $ntracks(top)} {incr k} {
    set ttrack($k) [expr {$yr + 15.1 + 0.55 + 0.5 * $k}]
}
set ytop_last $ttrack([expr {$ntracks(top) - 1}])
set junction(RSR) [expr {$ytop_last + 0.5}]
set junction(PSR) [expr {$ytop_last + 1.0}]
set junction(P2SR) [expr {$ytop_last + 1.5}]

# Draw the strips
for {set s 0} {$s < $nstrips} {incr s} {
    set xs($s) [expr {$xr + $pitchr * $s}]
    set group [lindex $order $s]
    du_strip R${group}_$s $xs($s) $yr
}
set head_top [expr {$yr + 15.1}]
set head_bottom [expr {$yr - 15.1}]

# Draw the links
foreach end {top bottom} {
    foreach link $assigned($end) {
        lassign $link a b t
        if {$end eq "top"} {
            set y $ttrack($t)
            set from [expr {$head_top - 0.3}]
        } else {
            set y $btrack($t)
            set from [expr {$head_bottom + 0.3}]
        }
        foreach s [list $a $b] {
            du_vwire metal1 $xs($s) $from $y 0.26
            du_via1 $xs($s) $y
        }
        du_hwire metal2 $y $xs($a) $xs($b)
    }
}

# Tie the array and its end dummies
set tapl [expr {$xs(0) - 1.2}]
set tapr [expr {$xs([expr {$nstrips - 1}]) + 1.2}]
foreach {x s} [list $tapl 0 $tapr [expr {$nstrips - 1}]] {
    du_vtap psc $x [expr {$head_bottom + 0.5}] [expr {$head_top - 0.5}]
    du_rect metal1 [expr {min($x, $xs($s))}] [expr {$head_top - 1.0}] [expr {max($x, $xs($s))}] [expr {$head_top - 0.7}]
    du_rect metal1 [expr {min($x, $xs($s))}] [expr {$head_bottom + 0.7}] [expr {max($x, $xs($s))}] [expr {$head_bottom + 1.0}]
}
du_vwire metal1 $tapl $yrail_top [expr {$head_bottom + 0.5}]
du_via1 $tapr [expr {$yr}]
du_hwire metal2 $yr $tapr [expr {$vssx + 0.3}]

# Lay out the PMOS bands
# Each column stacks a 4 um finger over its 2 um cascode. The pattern puts the
# centroids of MREF (R), MP (P) and MP2 (Q) on the middle cell. Five fingers
# can only balance on an odd grid, so the middle cell and four others are
# dummies (D).
set pattern {
    {R R P R P Q R D Q R R}
    {D R Q D R R R P R D R}
    {R Q P R R R D R R Q P}
}
set xp 10.0
set pitchp 5.0
set band 13.4
set rail 3.0
set y0(2) [expr {$junction(P2SR) + 0.5 + $band - $rail}]
set y0(1) [expr {$y0(2) + $band}]
set y0(0) [expr {$y0(1) + $band}]
set role_nets {
    R {RSR RDS REFD MREF MREFC}
    P {PSR PDS IP MP MPC}
    Q {P2SR P2DS GN MP2 MP2C}
}
set ucount(R) 0
set ucount(P) 0
set ucount(Q) 0
set ucount(D) 0
set xlast [expr {$xp + $pitchp * 12}]
for {set b 0} {$b < 3} {incr b} {
    set y $y0($b)
    set yc [expr {$y - 8.4}]
    set offset -2.9
    foreach net {RSR PSR P2SR REFD IP GN RDS PDS P2DS} {
        set ptrack($net) [expr {$y + $offset}]
        set offset [expr {$offset - 0.5}]
    }
    set ptrack(VGP) [expr {$y + 2.45}]
    set ptrack(VCP) [expr {$yc - 1.45}]
    foreach net [array names ptrack] {
        set bandtrack($b,$net) $ptrack($net)
    }
    set row [concat D [lindex $pattern $b] D]
    for {set c 0} {$c < 13} {incr c} {
        set role [lindex $row $c]
        set cx [expr {$xp + $pitchp * $c}]
        incr ucount($role)
        if {$role eq "D"} {
            du_pmain MDP_$ucount(D) $cx $y
            du_pcasc MDPC_$ucount(D) $cx $yc
            du_rect metal1 [expr {$cx - 2.26}] [expr {$y + 1.0}] [expr {$cx + 2.26}] [expr {$y + $rail}]
            du_rect metal1 [expr {$cx - 0.76}] [expr {$y - $band + $rail}] [expr {$cx + 0.76}] [expr {$yc + 1.18}]
            continue
        }
        lassign [dict get $role_nets $role] source middle output main casc
        du_pmain ${main}_$ucount($role) $cx $y
        du_pcasc ${casc}_$ucount($role) $cx $yc
        # Contact the gates
        du_rect metal1 [expr {$cx - 0.2}] [expr {$y + 2.025}] [expr {$cx + 0.2}] [expr {$y + 2.6}]
        du_via1 $cx $ptrack(VGP)
        du_rect metal1 [expr {$cx - 0.2}] [expr {$yc - 1.6}] [expr {$cx + 0.2}] [expr {$yc - 1.025}]
        du_via1 $cx $ptrack(VCP)
        # Wire source, middle node and output
        # Every middle node goes to a track, so the fingers are in parallel as
        # in the schematic and LVS can merge them.
        du_drop [expr {$cx - 2.145}] [expr {$y - 2.1}] $ptrack($source)
        du_rect metal1 [expr {$cx + 2.03}] [expr {$yc - 0.1}] [expr {$cx + 2.26}] [expr {$y - 2.1}]
        du_via1 [expr {$cx + 2.145}] $ptrack($middle)
        du_rect metal1 [expr {$cx + 0.53}] [expr {$yc - 0.1}] [expr {$cx + 2.26}] [expr {$yc + 0.2}]
        du_drop [expr {$cx - 0.645}] [expr {$yc + 1.1}] $ptrack($output)
    }
    foreach net {RSR PSR P2SR REFD IP GN RDS PDS P2DS VGP VCP} {
        du_hwire metal2 $ptrack($net) $chx($net) [expr {$xlast - $pitchp + 2.3}]
        du_via1 $chx($net) $ptrack($net)
    }
    # Draw the VDD rail
    set yrail [expr {$y + $rail}]
    du_tap nsc [expr {$xp - 2.3}] [expr {$xlast + 2.3}] $yrail
    du_rect metal1 [expr {$xp - 2.6}] [expr {$yrail - 0.2}] [expr {$vddx + 0.2}] [expr {$yrail + 0.2}]
}
set yrail_p [expr {$y0(2) - $band + $rail}]
du_tap nsc [expr {$xp - 2.3}] [expr {$xlast + 2.3}] $yrail_p
du_rect metal1 [expr {$xp - 2.6}] [expr {$yrail_p - 0.2}] [expr {$vddx + 0.2}] [expr {$yrail_p + 0.2}]
du_rect nwell [expr {$xp - 3.0}] [expr {$yrail_p - 0.6}] [expr {$xlast + 3.0}] [expr {$y0(0) + 3.8}]

# Wire the string terminals
foreach end {top bottom} {
    foreach {s net} $terminals($end) {
        set x $xs($s)
        switch -- $net {
            VDD {
                if {$end eq "top"} {
                    du_vwire metal1 $x [expr {$head_top - 0.3}] $yrail_p 0.26
                } else {
                    du_drop $x [expr {$head_bottom + 0.3}] $yjb
                    du_hwire metal2 $yjb $x [expr {$vddx - 0.5}]
                    du_via1 [expr {$vddx - 0.7}] $yjb
                    du_hwire metal1 $yjb [expr {$vddx - 0.85}] $vddx 0.3
                }
            }
            VSS {
                du_vwire metal1 $x [expr {$head_bottom + 0.3}] $yrail_top 0.26
            }
            NRSR - NSR {
                du_drop $x [expr {$head_bottom + 0.3}] $track($net)
                du_hwire metal2 $track($net) [expr {$xn - 10.3}] [expr {$x + 0.2}]
            }
            default {
                du_drop $x [expr {$head_top - 0.3}] $junction($net)
                du_hwire metal2 $junction($net) $chx($net) [expr {$x + 0.2}]
                du_via1 $chx($net) $junction($net)
            }
        }
    }
}

# Route the ports to their pads
set ports_left {IN VCN BIAS_ENB VGP VCP REFD IP}
set yzone [expr {$y0(0) + 3.6}]
set index 0
foreach net $ports_left {
    set line($net) [expr {$yzone + 0.5 * $index}]
    set padx($net) [expr {12.0 + 3.0 * $index}]
    incr index
}
set padx(BIAS_EN) [expr {12.0 + 3.0 * $index}]
set padx(VDD) [expr {$vssx - 3.0}]
set padx(VSS) $vssx
set height [du_snap [expr {$line(IP) + 1.3}]]
set pady1 [expr {$height - 0.8}]
foreach net $ports_left {
    du_via1 $chx($net) $line($net)
    du_hwire metal2 $line($net) $chx($net) [expr {$padx($net) + 0.2}]
    du_via1 $padx($net) $line($net)
    du_drop $padx($net) $line($net) [expr {$pady1 + 0.4}]
}

# Draw the channel verticals
foreach net $channel {
    set ys {}
    foreach {name y} [array get line] { if {$name eq $net} { lappend ys $y } }
    switch -- $net {
        IN { lappend ys $track(IN) }
        VCN { lappend ys $vcn_y }
        BIAS_ENB { lappend ys $enb_y }
        GN { lappend ys $gn_upper $gn_lower $track(GN) }
        RSR - PSR - P2SR { lappend ys $junction($net) }
    }
    if {[lsearch {RSR PSR P2SR REFD IP GN RDS PDS P2DS VGP VCP} $net] >= 0} {
        for {set b 0} {$b < 3} {incr b} {
            lappend ys $bandtrack($b,$net)
        }
    }
    set ys [lsort -real $ys]
    du_vwire metal1 $chx($net) [expr {[lindex $ys 0] - 0.13}] [expr {[lindex $ys end] + 0.13}] 0.26
}

# Draw the supply columns
du_vwire metal1 $vddx [expr {$yjb - 0.15}] [expr {$pady1 - 0.3}] 0.4
du_rect metal1 [expr {$padx(VDD) - 0.2}] [expr {$pady1 - 0.7}] [expr {$vddx + 0.2}] [expr {$pady1 - 0.3}]
du_drop $padx(VDD) [expr {$pady1 - 0.5}] [expr {$pady1 + 0.4}]
du_vwire metal2 $vssx $yrail_bottom $height 0.6

# Label the pads
set width [expr {$vssx + 0.4}]
foreach net {VDD VSS BIAS_EN BIAS_ENB VGP VCP VCN REFD IP IN} {
    set x1 [expr {$padx($net) - 0.4}]
    set x2 [expr {$padx($net) + 0.4}]
    du_rect metal2 $x1 $pady1 $x2 $height
    du_port $net metal2 $x1 $pady1 $x2 $height
    set dac_units_pin($net) [list [du_snap $x1] [du_snap $pady1] [du_snap $x2] $height]
}
set dac_units_size [list $width $height]
}

du_draw
