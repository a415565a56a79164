# Output stage layout

set out_dir build/layout
file mkdir $out_dir

# Power rows, per half of a way: {device fingers_left_half fingers_right_half finger_width}
# Every way is drawn as two halves in columns ordered 0 1 2 2 1 0. The P side lies above the centre line
# and the N side is its mirror image below it.
set rows {
    C2 nmos {{bn 17 17 4} {tn1 5 5 3.5} {tn0 3 2 3.5}}
    C1 nmos {{bn 18 18 4} {pk 3 2 4} {tn2 10 10 3.5}}
    E  mixed {{dp 48 48 5} {dn 19 19 4}}
    A2 pmos {{bp 45 45 5} {tp1 11 11 5} {tp0 6 5 5}}
    A1 pmos {{bp 44 44 5} {tp2 22 22 5}}
}
array set gate_of {bp g bn g pk gk dp d dn d tp0 gsp0 tp1 gsp1 tp2 gsp2 tn0 gsn0 tn1 gsn1 tn2 gsn2}

# Gate logic fingers and widths, per trim bit
set nand_p_nf {5 10 19}; set nand_p_w {5 5 5}
set nand_n_nf {4 8 16};  set nand_n_w {3.75 3.75 3.75}
set nor_p_nf  {4 8 16};  set nor_p_w  {3.75 3.75 3.75}
set nor_n_nf  {1 2 4};   set nor_n_w  {5 5 5}
set hold_n_nf {1 2 4};   set hold_n_w {5 5 5}
set eb_p_nf   {1 2 4};   set eb_p_w   {4 4 4}
set eb_n_nf   {1 1 2};   set eb_n_w   {2 4 4}
set ea_p_nf   {2 3 6};   set ea_p_w   {3 4 4}
set ea_n_nf   {1 2 3};   set ea_n_w   {3 3 4}

# Floorplan (um)
set fp 0.51
set col_w 40.0
set lane_w 10.0
set edge_w 14.0
# Riser lanes: 0.4 um Metal4 risers, wider than 0.39 um and side by side, so 0.24 um apart (M4.e)
set riser_w 0.4
set slot_pitch [expr {$riser_w + 0.24}]
set track_w 0.5
set g_track_w 1.0
set band_lo 0.82
set band_hi 6.64
set tm2_w 9.8
set tm2_x {out 0.3 vss 15.1 vpa 29.9}
# Below the rows the out vertical has ended, so vss and vpa widen there on their way to the middle buses.
# vpa widens 3 um lower than vss, so that the two stay 2.5 um apart where their x ranges touch.
set mid_x {vss {0.3 18.6} vpa {23.6 39.7}}
set mid_drop {vss 4.0 vpa 7.0}
set bus_min_w 5.82
set u_min_w 4.0
set tm1_space 1.64
set tm2_space 5.0
set logic_gap 1.7
set logic_pitch 1.5
set rail_x {vpa 1.0 vdd 4.0 vss 8.5}
set rail_w 2.0
set edge_tm2 {vss 0.5 vpa 7.4}
set edge_tm2_w 4.9

# Drawing helpers
# Coordinates may be given as expressions in the caller's variables. y is mirrored by ysign for the N side.
set ysign 1
set ninst 0
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc coords {args} { return [lmap v $args {uplevel 2 [list expr $v]}] }
proc rect {layer x0 y0 x1 y1} {
    global ysign
    lassign [coords $x0 $y0 $x1 $y1] x0 y0 x1 y1
    set ya [expr {$ysign * $y0}]; set yb [expr {$ysign * $y1}]
    set corners [list [expr {min($x0, $x1)}] [expr {min($ya, $yb)}] [expr {max($x0, $x1)}] [expr {max($ya, $yb)}]]
    box {*}[lmap v $corners {string cat [snap $v] um}]
    paint $layer
}
proc tag {name layer x0 y0 x1 y1} {
    rect $layer {*}[coords $x0 $y0 $x1 $y1]
    label $name c $layer
}
# Draw a cut layer (via1 to via6) with the metals below and above it, which overhang by 0.05 um along dir
proc via {cut x0 y0 x1 y1 {dir x}} {
    lassign [coords $x0 $y0 $x1 $y1] x0 y0 x1 y1
    set gx [expr {$dir in {x both} ? 0.05 : 0.0}]; set gy [expr {$dir in {y both} ? 0.05 : 0.0}]
    set n [string index $cut end]
    foreach metal [list m$n m[expr {$n + 1}]] {
        rect $metal {min($x0, $x1) - $gx} {min($y0, $y1) - $gy} {max($x0, $x1) + $gx} {max($y0, $y1) + $gy}
    }
    rect $cut $x0 $y0 $x1 $y1
}
# Stack vias from metal a up to metal b over one rectangle
proc stack {from to x0 y0 x1 y1 {dir x}} {
    set xy [coords $x0 $y0 $x1 $y1]
    for {set m $from} {$m < $to} {incr m} { via via$m {*}$xy $dir }
}
# Draw a tap strip: diffusion, contacts and Metal1
proc tap {kind x0 x1 y} {
    lassign [coords $x0 $x1 $y] x0 x1 y
    set t [string index $kind 0]
    rect ${t}sd $x0 {$y - 0.18} $x1 {$y + 0.18}
    rect ${t}sc {$x0 + 0.07} {$y - 0.11} {$x1 - 0.07} {$y + 0.11}
    rect m1 {$x0 + 0.02} {$y - 0.11} {$x1 - 0.02} {$y + 0.11}
}

# Place a kit device centred at x, y; return the x of its source and drain strips
proc fet {type nf w x y} {
    global ninst ysign fp
    lassign [coords $x $y] x y
    incr ninst
    set yw [expr {$ysign * $y}]
    box ${x}um ${yw}um ${x}um ${yw}um
    magic::gencell sg13g2::sg13_lv_$type m$ninst w $w l 0.13 nf $nf conn_gates 1 viagate 0 guard 0
    select cell m$ninst
    lassign [box values] bx0 by0 bx1 by1
    move [expr {$x - ($bx0 + $bx1) / 2.0}]um [expr {$yw - ($by0 + $by1) / 2.0}]um
    select clear
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$x + ($i - $nf / 2.0) * $fp}] }
    return $strips
}
proc active_half {nf} { global fp; return [expr {($nf * $fp + 0.3) / 2.0}] }

# Join the strips to the Metal3 straps with Via2: drains (even strips) above the centre, sources below
proc straps {strips w y {flip 0}} {
    set top [expr {$w / 2.0 - 0.03}]
    set i 0
    foreach x $strips {
        if {($i % 2 == 0) != $flip} {
            via via2 {$x - 0.1} {$y + 0.2} {$x + 0.1} {$y + $top - 0.05} none
        } else {
            via via2 {$x - 0.1} {$y - $top + 0.05} {$x + 0.1} {$y - 0.2} none
        }
        incr i
    }
}

# List the lower edges of single Via3 and Via4 rows under a strap that ends at top
proc cut_rows {top} {
    set rows {}
    for {set v 0.2} {$v + 0.25 <= $top + 1e-6} {set v [expr {$v + 0.48}]} { lappend rows $v }
    return $rows
}

# Locate columns and riser lanes
proc col_left {c} { global edge_w lane_w col_w; return [expr {$edge_w + ($c + 1) * $lane_w + $c * $col_w}] }
proc lane_left {k} { global edge_w lane_w col_w; return [expr {$edge_w + $k * ($lane_w + $col_w)}] }
# Every column is drawn alike, so both halves of a way see the same wiring
proc cx {c x} { return [expr {[col_left $c] + $x}] }
proc way_of {c} { return [expr {min($c, 5 - $c)}] }
proc vert_x {c net} { global tm2_x tm2_w; return [cx $c [expr {[dict get $tm2_x $net] + $tm2_w / 2.0}]] }
# Give each net of way w a riser slot in the lane left of its left and of its right column
# A vss shield riser (s0 to s4) stands between the park gate and each trim unit's pair of gates, whose two gates
# switch together or are held together
set slots {g d s0 gk s1 gsp0 gsn0 s2 gsp1 gsn1 s3 gsp2 gsn2 s4}
set shield_slots {s0 s1 s2 s3 s4}
proc slot_x {w side net} {
    global slots slot_pitch
    set k [lsearch $slots $net]
    set off [expr {0.8 + $k * $slot_pitch + ($k > 0 ? 0.3 : 0.0)}]
    return [expr {[lane_left [expr {$side eq "left" ? $w : 5 - $w}]] + $off}]
}
proc slot_w {net} { global g_track_w riser_w; return [expr {$net eq "g" ? $g_track_w : $riser_w}] }
proc track_w {net} { global g_track_w track_w; return [expr {$net eq "g" ? $g_track_w : $track_w}] }

# Place the edge rails (Metal4), in x from the block's edge
set width [expr {2 * $edge_w + 7 * $lane_w + 6 * $col_w}]
proc rail_span {net side} {
    global rail_x rail_w width
    set x [dict get $rail_x $net]
    if {$side eq "left"} { return [list $x [expr {$x + $rail_w}]] }
    return [list [expr {$width - $x - $rail_w}] [expr {$width - $x}]]
}
proc rail_mid {net side} { lassign [rail_span $net $side] r0 r1; return [expr {($r0 + $r1) / 2.0}] }

load output_stage

# Size the middle buses on TopMetal1 in proportion to their half length, so that every way sees the same squares
# Each way's vpa bus lies the same distance above its vss bus, so that the P side's half-cycle and the N
# side's differ alike in every way.
set bus_order {vpa0 vpa1 vpa2 vss0 vss1 vss2}
foreach net {vpa vss} {
    set ref [expr {([vert_x 3 $net] - [vert_x 2 $net]) / 2.0}]
    foreach w {0 1 2} {
        set bus_len($net$w) [expr {([vert_x [expr {5 - $w}] $net] - [vert_x $w $net]) / 2.0}]
        set bus_w($net$w) [snap [expr {$bus_min_w * $bus_len($net$w) / $ref}]]
    }
}
set total [expr {5 * $tm1_space}]
foreach b $bus_order { set total [expr {$total + $bus_w($b)}] }
set mid_half [expr {$total / 2.0}]
set y $mid_half
foreach b $bus_order {
    set bus_y($b) [expr {$y - $bus_w($b) / 2.0}]
    set y [expr {$y - $bus_w($b) - $tm1_space}]
}
set mid_top [expr {$mid_half + 1.0}]

# List the gate logic of one slice: name, type, fingers, finger width, drain, gate, source, well
# Each trim unit is placed with its P and N devices side by side, so that its local nets stay short and share
# tracks. The order P0 park N0 N1 P1 P2 N2 needs four wells.
proc logic_devices {} {
    global nand_p_nf nand_p_w nand_n_nf nand_n_w nor_p_nf nor_p_w nor_n_nf nor_n_w hold_n_nf hold_n_w
    global eb_p_nf eb_p_w eb_n_nf eb_n_w ea_p_nf ea_p_w ea_n_nf ea_n_w
    foreach b {0 1 2} {
        set np [lindex $nand_p_nf $b]; set wp [lindex $nand_p_w $b]
        set rp [lindex $nor_p_nf $b]; set wr [lindex $nor_p_w $b]
        set pside($b) [list \
            [list ep$b pmos [lindex $eb_p_nf $b] [lindex $eb_p_w $b] eb$b e$b vpa vpa] \
            [list eap$b pmos [lindex $ea_p_nf $b] [lindex $ea_p_w $b] ea$b eb$b vpa vpa] \
            [list ncp$b pmos 1 1 sn$b ea$b vpa vpa] \
            [list nap$b pmos $np $wp gsp$b d vpa vpa] [list nbp$b pmos $np $wp gsp$b ea$b vpa vpa] \
            [list rap$b pmos $rp $wr gsn$b d sp$b vpa] [list rbp$b pmos $rp $wr sp$b eb$b vpa vpa]]
        set nn [lindex $nand_n_nf $b]; set wn [lindex $nand_n_w $b]
        set rn [lindex $nor_n_nf $b]; set wr [lindex $nor_n_w $b]
        set hn [lindex $hold_n_nf $b]; set wh [lindex $hold_n_w $b]
        set nside($b) [list \
            [list en$b nmos [lindex $eb_n_nf $b] [lindex $eb_n_w $b] eb$b e$b vss vss] \
            [list ean$b nmos [lindex $ea_n_nf $b] [lindex $ea_n_w $b] ea$b eb$b vss vss] \
            [list rcn$b nmos 1 1 sp$b eb$b vss vss] \
            [list nan$b nmos $nn $wn gsp$b d sn$b vss] [list nbn$b nmos $nn $wn sn$b ea$b vss vss] \
            [list ran$b nmos $rn $wr gsn$b d vss vss] [list rbn$b nmos $hn $wh gsn$b eb$b vss vss]]
    }
    set park_p {{kbp pmos 1 4 kb k vpa vpa} {kdp pmos 1 4 gk kb vpa vpa}}
    set park_n {{kbn nmos 1 2 kb k vss vss} {kdn nmos 2 4 gk kb vss vss}}
    return [concat $pside(0) $park_p $park_n $nside(0) $nside(1) $pside(1) $pside(2) $nside(2)]
}

# Move x past any riser lane that [x, x + len] would overlap
proc clear_lanes {x len} {
    global lane_w
    foreach k {0 1 2 3 4 5} {
        set a [expr {[lane_left $k] - 0.3}]; set b [expr {[lane_left $k] + $lane_w + 0.3}]
        if {$x < $b && $x + $len > $a} { set x $b }
    }
    return $x
}

# Draw one slice of gate logic with its bottom edge at yb; return the band's top
# Each terminal gets its own Metal4 connector to a Metal5 track of its net.
proc logic_slice {w s yb} {
    global fp logic_gap lane_w logic_pitch
    upvar #0 ltrack ltrack
    set devs [logic_devices]
    set wmax [tcl::mathfunc::max {*}[lmap d $devs {lindex $d 3}]]
    set yr [expr {$yb + 1.21 + $wmax / 2.0}]
    set ytap [expr {$yb + 0.3}]

    # place the devices well by well
    set x [expr {[lane_left 0] + $lane_w + 0.6}]
    set group ""
    set conns {}
    set groups {}
    foreach d $devs {
        lassign $d name type nf fw dn gn sn grp
        set ah [active_half $nf]
        if {$grp ne $group} {
            if {$group ne ""} {
                lappend groups [list $group $gx0 [expr {$x - $logic_gap + 0.6}]]
                set x [expr {$x - $logic_gap + 0.6 + ($grp eq "vss" ? 2.0 : 2.6)}]
            }
            set x [clear_lanes $x 1.0]
            set gx0 $x
            set x [expr {$x + 1.6}]
            set group $grp
        }
        set x [expr {[clear_lanes [expr {$x - 0.6}] [expr {2 * $ah + 1.2}]] + 0.6}]
        set xc [expr {$x + $ah}]
        set strips [fet $type $nf $fw $xc $yr]
        set xl $x; set xr [expr {$x + 2 * $ah}]
        set top [expr {$fw / 2.0 - 0.03}]

        # reach the drain strap from the left, the source strap from the right, the gate from above
        set last_drain [lindex $strips [expr {$nf - $nf % 2}]]
        set first_source [lindex $strips 1]
        rect m3 {$xl - 0.65} {$yr + 0.15} {$last_drain + 0.1} {$yr + $top}
        rect m3 {$first_source - 0.1} {$yr - $top} {$xr + 0.65} {$yr - 0.15}
        straps $strips $fw $yr
        if {$nf == 1} {
            rect m1 {$xc - 0.255} {$yr - $fw / 2.0 - 0.55} {$xc + 0.255} {$yr - $fw / 2.0 - 0.14}
        }
        rect m1 {$xc - $nf * $fp / 2.0} {$yr + $fw / 2.0 + 0.14} {$xc + $nf * $fp / 2.0} {$yr + $fw / 2.0 + 0.7}
        stack 1 4 {$xc - 0.2} {$yr + $fw / 2.0 + 0.25} {$xc + 0.2} {$yr + $fw / 2.0 + 0.65}
        via via3 {$xl - 0.6} {$yr + 0.16} {$xl - 0.3} {$yr + $top - 0.01}
        via via3 {$xr + 0.3} {$yr - $top + 0.01} {$xr + 0.6} {$yr - 0.16}
        lappend conns [list $dn [expr {$xl - 0.45}] [expr {$yr + 0.3}]] [list $sn [expr {$xr + 0.45}] [expr {$yr - 0.3}]]
        lappend conns [list $gn $xc [expr {$yr + $fw / 2.0 + 0.45}]]
        set x [expr {$xr + $logic_gap}]
    }
    lappend groups [list $group $gx0 [expr {$x - $logic_gap + 0.6}]]
    if {$x > [lane_left 6]} { error "gate logic of way $w runs into the right-hand lane at $x, [lane_left 6]" }

    # draw wells and taps, each tap with a connector to its supply
    foreach g $groups {
        lassign $g grp gx0 gx1
        if {$grp ne "vss"} {
            rect nwell {$gx0 - 0.3} {$yb - 0.2} {$gx1 + 0.3} {$yr + $wmax / 2.0 + 0.4}
            tap ntap $gx0 $gx1 $ytap
        } else {
            tap ptap $gx0 $gx1 $ytap
        }
        set tx [expr {$gx0 + 0.3}]
        stack 1 4 {$tx - 0.2} {$ytap - 0.2} {$tx + 0.2} {$ytap + 0.2} both
        lappend conns [list $grp $tx $ytap]
    }

    # collect each net's span: terminals, riser slots and rails
    foreach c $conns { lappend span([lindex $c 0]) [lindex $c 1] }
    foreach net {d gk gsp0 gsp1 gsp2 gsn0 gsn1 gsn2} {
        lappend span($net) [slot_x $w left $net] [slot_x $w right $net]
    }
    foreach net {vpa vss} {
        lappend span($net) [rail_mid $net left] [rail_mid $net right]
    }

    # pack the nets onto Metal5 tracks, left edge first, with a vss shield below and above every row
    # Every gate net of the slice stays at vpa or vss for a whole park or trim setting, so the shields keep the
    # switching d and the enabled units' gates from coupling into the held ones. d has the first row to itself,
    # with wider gaps, because its shields load the predriver.
    set order {}
    foreach net [array names span] {
        lappend order [list $net [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]]
    }
    set ends {1e9}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net lo hi
        set t 1
        if {$net eq "d"} {
            set t 0
        } else {
            while {$t < [llength $ends] && [lindex $ends $t] > $lo - 1.0} { incr t }
            if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
        }
        set ty [expr {$t == 0 ? $yb + 1.55 : $yb + 2.05 + $t * $logic_pitch}]
        rect m5 {$lo - 0.25} {$ty - 0.25} {$hi + 0.25} {$ty + 0.25}
        set ltrack($w$s,$net) $ty
        set lspan($net) [list $lo $hi]
    }
    lassign [rail_span vss left] s0 s1
    lassign [rail_span vss right] s2 s3
    for {set t 0} {$t <= [llength $ends]} {incr t} {
        set ty [expr {$t == 0 ? $yb + 0.3 : $yb + 1.3 + $t * $logic_pitch}]
        rect m5 $s0 {$ty - 0.2} $s3 {$ty + 0.2}
        via via4 $s0 {$ty - 0.15} $s1 {$ty + 0.15} none
        via via4 $s2 {$ty - 0.15} $s3 {$ty + 0.15} none
    }

    # connect every terminal to its track
    foreach c $conns {
        lassign $c net cxp cy
        set ty $ltrack($w$s,$net)
        rect m4 {$cxp - 0.2} {min($cy, $ty) - 0.2} {$cxp + 0.2} {max($cy, $ty) + 0.2}
        via via4 {$cxp - 0.15} {$ty - 0.15} {$cxp + 0.15} {$ty + 0.15}
    }

    # join the supplies to the edge rails
    foreach net {vpa vss} {
        set ty $ltrack($w$s,$net)
        foreach side {left right} {
            lassign [rail_span $net $side] r0 r1
            via via4 $r0 {$ty - 0.25} $r1 {$ty + 0.25}
        }
    }

    # label ports and probed nets as in the schematic (d0p, e0p2, gsp0p2, ...)
    foreach net {d k e0 e1 e2 gk kb gsp0 gsp1 gsp2 gsn0 gsn1 gsn2 eb0 eb1 eb2 ea0 ea1 ea2 sn0 sn1 sn2 sp0 sp1 sp2} {
        set ty $ltrack($w$s,$net)
        set lo [lindex $lspan($net) 0]
        regsub {(\d?)$} $net "$w$s\\1" name
        tag $name m5 {$lo - 0.2} {$ty - 0.2} {$lo + 0.2} {$ty + 0.2}
    }
    return [expr {max($yr + $wmax / 2.0 + 0.9, $yb + 1.3 + [llength $ends] * $logic_pitch + 0.5)}]
}

# Gate channel above each power row: its tracks bottom to top, and the tap near the next row
set channel_nets {C2 {gsn0 gsn1 g} C1 {gsn2 gk g} E {g d} A2 {gsp0 gsp1 g} A1 {gsp2 g}}
set tap_kind {C2 ptap C1 ptap E ntap A2 ntap}

# Draw the power rows of one side in every column; fill row_y, row_w, ctrack and seg
proc power_side {s y0} {
    global rows gate_of channel_nets tap_kind fp col_w band_lo band_hi tm1_space width
    upvar #0 row_y row_y row_w row_w ctrack ctrack seg seg cshield cshield
    set names {}
    foreach {r type devs} $rows {
        set fws [lmap d $devs {lindex $d 3}]
        set row_w($r) [list [tcl::mathfunc::min {*}$fws] [tcl::mathfunc::max {*}$fws]]
        lappend names $r
    }

    # place the rows and their channel tracks
    set prev ""
    foreach r $names {
        set wmax [lindex $row_w($r) 1]
        set y $y0
        if {$prev ne ""} {
            set y [expr {max($row_y($prev) + 2 * $band_hi + $tm1_space + 0.02, $ctop + 0.3 + $wmax / 2.0)}]
        }
        set row_y($r) $y
        set ty [expr {$y + $wmax / 2.0 + 0.25}]
        set held 0
        foreach net [dict get $channel_nets $r] {
            set tw [track_w $net]
            foreach w {0 1 2} {
                # a supply shield on each side of every park and trim gate track
                if {$net ni {g d} || $held} {
                    lappend cshield($s,$r) [expr {$ty + 0.2}]
                    set ty [expr {$ty + 0.7}]
                }
                # keep the main gates further from the last shield, whose capacitance they would drive
                if {$held && $net in {g d}} { set ty [expr {$ty + 0.6}] }
                set held [expr {$net ni {g d}}]
                set ctrack($s,$r,$net,$w) [expr {$ty + $tw / 2.0}]
                set ty [expr {$ty + $tw + 0.3}]
            }
        }
        set ctop [expr {$ty - 0.3}]
        set prev $r
    }

    foreach {r type devs} $rows {
        set y $row_y($r)
        set wmin [lindex $row_w($r) 0]
        for {set c 0} {$c < 6} {incr c} {
            set w [way_of $c]
            set x 1.2
            foreach d $devs {
                lassign $d kind nfl nfr fw
                set nf [expr {$c < 3 ? $nfl : $nfr}]
                set t [expr {$type ne "mixed" ? $type : ([string index $kind 1] eq "p" ? "pmos" : "nmos")}]
                set ah [active_half $nf]
                set strips [fet $t $nf $fw [cx $c [expr {$x + $ah}]] $y]
                set x [expr {$x + 2 * $ah + 0.6 + ($t eq "pmos" && $type eq "mixed" ? 1.0 : 0.0)}]
                set lo [lindex $strips 0]; set hi [lindex $strips end]
                lappend seg($s,$r,$c) [list $kind $nf $fw $lo $hi]

                # run gate stubs from the far gate bar up to the gate track
                set ty $ctrack($s,$r,$gate_of($kind),$w)
                rect m1 $lo {$y + $fw / 2.0 + 0.14} $hi {$y + $fw / 2.0 + 0.65}
                for {set j 0} {$j < $nf} {incr j 2} {
                    set gx [expr {[lindex $strips $j] + 0.255}]
                    via via1 {$gx - 0.15} {$y + $fw / 2.0 + 0.3} {$gx + 0.15} {$y + $fw / 2.0 + 0.6}
                    rect m2 {$gx - 0.15} {$y + $fw / 2.0 + 0.3} {$gx + 0.15} {$ty + 0.25}
                    via via2 {$gx - 0.15} {$ty - 0.15} {$gx + 0.15} {$ty + 0.15}
                }
                if {$type ne "mixed"} {
                    straps $strips $fw $y
                    continue
                }

                # tie the driver's sources to the full-width supply bands and its drains to the g tracks
                set flip [expr {$kind eq "dp"}]
                straps $strips $wmin $y $flip
                set top [expr {$wmin / 2.0 - 0.03}]
                set sgn [expr {$flip ? 1 : -1}]
                set sy0 [expr {$y + $sgn * 0.15}]; set sy1 [expr {$y + $sgn * $top}]
                rect m3 {$lo - 0.1} $sy0 {$hi + 0.1} $sy1
                rect m4 {$lo - 0.1} $sy0 {$hi + 0.1} $sy1
                rect m3 {$lo - 0.1} {$y - $sgn * 0.15} {$hi + 0.1} {$y - $sgn * $top}
                stack 3 5 {$lo - 0.05} {$sy0 + $sgn * 0.05} {$hi + 0.05} {$sy1 - $sgn * 0.05} none
                rect m5 {$lo - 0.1} $sy0 {$hi + 0.1} {$y + $sgn * ($band_hi - 0.32)}
                via via5 $lo {$y + $sgn * ($band_lo + 0.32)} $hi {$y + $sgn * ($band_hi - 0.32)} none
                set gy $ctrack($s,[expr {$flip ? "C1" : "E"}],g,$w)
                for {set jx [expr {$lo + 0.6}]} {$jx < $hi - 0.3} {set jx [expr {$jx + 2.0}]} {
                    rect m4 {$jx - 0.3} {$y - $sgn * 0.25} {$jx + 0.3} {$gy - $sgn * 0.45}
                    via via3 {$jx - 0.25} {$y - $sgn * 0.3} {$jx + 0.25} {$y - $sgn * ($top - 0.05)} none
                    via via3 {$jx - 0.25} {$gy - 0.4} {$jx + 0.25} {$gy + 0.4} none
                }
            }
            if {$type eq "mixed"} continue

            # stack each device's source and drain straps up to TopMetal1
            # Via3 and Via4 are drawn as single rows 0.48 um apart, so that each row keeps the 0.22 um pitch.
            foreach d $seg($s,$r,$c) {
                lassign $d kind nf fw lo hi
                set top [expr {$fw / 2.0 - 0.03}]
                foreach sgn {1 -1} {
                    set sy0 [expr {$y + $sgn * 0.15}]; set sy1 [expr {$y + $sgn * $top}]
                    rect m3 {$lo - 0.45} $sy0 {$hi + 0.45} $sy1
                    rect m4 {$lo - 0.45} $sy0 {$hi + 0.45} $sy1
                    foreach v [cut_rows $top] {
                        stack 3 5 {$lo - 0.05} {$y + $sgn * $v} {$hi + 0.05} {$y + $sgn * ($v + 0.2)} none
                    }
                    rect m5 {$lo - 0.45} $sy0 {$hi + 0.45} {$y + $sgn * ($band_hi - 0.32)}
                    via via5 $lo {$y + $sgn * ($band_lo + 0.32)} $hi {$y + $sgn * ($band_hi - 0.32)} none
                }
            }
            foreach sgn {1 -1} {
                rect m6 [cx $c 0.3] {$y + $sgn * $band_lo} [cx $c [expr {$col_w - 0.3}]] {$y + $sgn * $band_hi}
            }
        }
    }

    # draw the drivers' supply bands and the taps in the channels
    set yE $row_y(E)
    rect m6 0.3 {$yE + $band_lo} {$width - 0.3} {$yE + $band_hi}
    rect m6 0.3 {$yE - $band_lo} {$width - 0.3} {$yE - $band_hi}
    foreach prev [lrange $names 0 end-1] r [lrange $names 1 end] {
        if {![dict exists $tap_kind $prev]} continue
        set kind [dict get $tap_kind $prev]
        set ty [expr {$row_y($r) - [lindex $row_w($r) 1] / 2.0 - 0.9}]
        set net [expr {$kind eq "ptap" ? "vss" : "vpa"}]
        set rl [rail_span $net left]; set rr [rail_span $net right]
        tap $kind [lindex $rl 0] [lindex $rr 1] $ty
        foreach span [list $rl $rr] {
            stack 1 4 [lindex $span 0] {$ty - 0.2} [lindex $span 1] {$ty + 0.2} both
        }
    }
    rect nwell 0.3 {$row_y(E) + 2.35} {$width - 0.3} {$row_y(A1) + 3.2}

    # draw the shields between the rails: vss beside the NMOS rows' gates, vpa beside the PMOS rows'
    foreach r $names {
        if {![info exists cshield($s,$r)]} continue
        set net [expr {[string index $r 0] eq "C" ? "vss" : "vpa"}]
        lassign [rail_span $net left] r0 r1
        lassign [rail_span $net right] r2 r3
        foreach ty $cshield($s,$r) {
            rect m3 $r0 {$ty - 0.2} $r3 {$ty + 0.2}
            via via3 $r0 {$ty - 0.15} $r1 {$ty + 0.15} none
            via via3 $r2 {$ty - 0.15} $r3 {$ty + 0.15} none
        }
    }

    # draw the gate tracks, from the way's left lane across its right column
    foreach {r nets} $channel_nets {
        foreach net $nets {
            set tw [track_w $net]
            foreach w {0 1 2} {
                set ty $ctrack($s,$r,$net,$w)
                rect m3 {[slot_x $w left $net] - [slot_w $net] / 2.0 - 0.05} {$ty - $tw / 2.0} \
                    {[col_left [expr {5 - $w}]] + $col_w - 0.3} {$ty + $tw / 2.0}
            }
        }
    }
}

# Draw the power rows of both sides beyond the middle buses
foreach s {p n} {
    set ysign [expr {$s eq "p" ? 1 : -1}]
    power_side $s [expr {$mid_top + $tm1_space + $band_hi}]
}
set y_top [expr {$row_y(A1) + $band_hi}]

# Draw the gate logic of each side beyond its rows, under the output U
set y_logic [tcl::mathfunc::max {*}[lmap {key y} [array get ctrack] {set y}]]
foreach s {p n} {
    set ysign [expr {$s eq "p" ? 1 : -1}]
    set yb [expr {max($y_top, $y_logic + 1.0) + 1.0}]
    foreach w {0 1 2} { set yb [expr {[logic_slice $w $s $yb] + 0.6}] }
    set logic_top $yb
}

# Run the Metal4 risers in the lanes, with Via3 onto gate tracks and Via4 onto logic tracks
set riser_rows {g {C2 C1 E A2 A1} d {E} gk {C1} gsn0 {C2} gsn1 {C2} gsn2 {C1} gsp0 {A2} gsp1 {A2} gsp2 {A1}}
foreach s {p n} {
    set ysign [expr {$s eq "p" ? 1 : -1}]
    foreach w {0 1 2} {
        foreach {net targets} $riser_rows {
            set ys [lmap r $targets {set ctrack($s,$r,$net,$w)}]
            if {$net ne "g"} { lappend ys $ltrack($w$s,$net) }
            set sw [slot_w $net]
            set tw [track_w $net]
            foreach side {left right} {
                set x [slot_x $w $side $net]
                rect m4 {$x - $sw / 2.0} {[tcl::mathfunc::min {*}$ys] - $tw / 2.0} \
                    {$x + $sw / 2.0} {[tcl::mathfunc::max {*}$ys] + $tw / 2.0}
                foreach r $targets {
                    set ty $ctrack($s,$r,$net,$w)
                    via via3 {$x - $sw / 2.0 + 0.05} {$ty - $tw / 2.0 + 0.05} \
                        {$x + $sw / 2.0 - 0.05} {$ty + $tw / 2.0 - 0.05} none
                }
                if {$net ne "g"} {
                    set ty $ltrack($w$s,$net)
                    via via4 {$x - 0.15} {$ty - 0.15} {$x + 0.15} {$ty + 0.15} none
                }
            }
        }
        set ty $ctrack($s,A1,g,$w)
        set x [expr {[slot_x $w left g] + 1.0}]
        tag g$w$s m3 $x {$ty - 0.3} {$x + 0.6} {$ty + 0.3}

        # run the shield risers over the risers' whole height, tied to every vss shield of the channels
        set ys {}
        foreach {net targets} $riser_rows {
            foreach r $targets { lappend ys $ctrack($s,$r,$net,$w) }
            if {$net ne "g"} { lappend ys $ltrack($w$s,$net) }
        }
        set y0 [expr {min([tcl::mathfunc::min {*}$ys], [lindex $cshield($s,C2) 0]) - 0.5}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        foreach side {left right} {
            foreach net $shield_slots {
                set x [slot_x $w $side $net]
                rect m4 {$x - $riser_w / 2.0} $y0 {$x + $riser_w / 2.0} $y1
                foreach r {C2 C1} {
                    foreach ty $cshield($s,$r) {
                        via via3 {$x - 0.15} {$ty - 0.15} {$x + 0.15} {$ty + 0.15} none
                    }
                }
            }
        }
    }
}

# Run each column's TopMetal2 verticals: vpa and vss down to the middle buses, out up to the U
set ysign 1
foreach s {p n} {
    set sg [expr {$s eq "p" ? 1 : -1}]
    for {set c 0} {$c < 6} {incr c} {
        set w [way_of $c]
        foreach {net rfrom} {vpa A1 vss C1} {
            set x0 [cx $c [dict get $tm2_x $net]]; set x1 [expr {$x0 + $tm2_w}]
            set yt [expr {$mid_top - [dict get $mid_drop $net]}]
            rect m7 $x0 {$sg * $yt} $x1 {$sg * ($row_y($rfrom) - $band_lo)}
            lassign [dict get $mid_x $net] m0 m1
            rect m7 [cx $c $m0] {$bus_y($net$w) - $sg * $bus_min_w / 2.0} [cx $c $m1] {$sg * ($yt + 0.5)}
            foreach r [expr {$net eq "vpa" ? {A1 A2} : {C1 C2}}] {
                via via6 $x0 {$sg * ($row_y($r) - $band_lo)} $x1 {$sg * ($row_y($r) - $band_hi)} none
            }
        }
        set x0 [cx $c [dict get $tm2_x out]]; set x1 [expr {$x0 + $tm2_w}]
        rect m7 $x0 {$sg * ($row_y(C2) + $band_lo)} $x1 {$sg * ($row_y(A1) + $band_hi)}
        foreach r {A1 A2 C1 C2} {
            via via6 $x0 {$sg * ($row_y($r) + $band_lo)} $x1 {$sg * ($row_y($r) + $band_hi)} none
        }
    }
}

# Draw the middle buses, each labelled halfway between its way's two columns
foreach b $bus_order {
    set net [string range $b 0 2]; set w [string index $b 3]
    lassign [dict get $mid_x $net] m0 m1
    set yb $bus_y($b); set hw [expr {$bus_w($b) / 2.0}]
    rect m6 [cx $w $m0] {$yb - $hw} [cx [expr {5 - $w}] $m1] {$yb + $hw}
    # every way lands through the same number of TopVia2 cuts
    set lw [expr {$bus_min_w / 2.0}]
    foreach c [list $w [expr {5 - $w}]] {
        via via6 [cx $c $m0] {$yb - $lw} [cx $c $m1] {$yb + $lw} none
    }
    set xm [expr {([vert_x $w $net] + [vert_x [expr {5 - $w}] $net]) / 2.0}]
    tag $b m6 {$xm - 1.0} {$yb - 0.8} {$xm + 1.0} {$yb + 0.8}
}

# Draw the output U on TopMetal2 beyond the rows: way 2 innermost, widths set for equal squares
# Each leg starts at the left edge of its column's out vertical, so that a wide leg stays inside the column.
set out_x0 [dict get $tm2_x out]
foreach w {0 1 2} { set uh($w) [expr {([col_left [expr {5 - $w}]] - [col_left $w]) / 2.0}] }
set u_w(2) $u_min_w
set u_rise(2) [expr {$u_w(2) / 2.0}]
set sq [expr {($u_rise(2) + $uh(2)) / $u_w(2)}]
foreach {w inner} {1 2 0 1} {
    set base [expr {$u_rise($inner) + $u_w($inner) / 2.0 + $tm2_space + $uh($w)}]
    set u_w($w) [snap [expr {$base / ($sq - 0.5)}]]
    set u_rise($w) [expr {$u_rise($inner) + $u_w($inner) / 2.0 + $tm2_space + $u_w($w) / 2.0}]
}
foreach s {p n} {
    set sg [expr {$s eq "p" ? 1 : -1}]
    foreach w {0 1 2} {
        set yu [expr {$y_top + $u_rise($w)}]
        set hw [expr {$u_w($w) / 2.0}]
        set xl [cx $w $out_x0]; set xr [cx [expr {5 - $w}] $out_x0]
        foreach x [list $xl $xr] {
            rect m7 $x {$sg * ($y_top - 0.5)} {$x + $u_w($w)} {$sg * ($yu + $hw)}
        }
        rect m7 $xl {$sg * ($yu - $hw)} {$xr + $u_w($w)} {$sg * ($yu + $hw)}
        set xm [expr {($xl + $xr + $u_w($w)) / 2.0}]
        tag out${w}_$s m7 {$xm - 1.0} {$sg * ($yu - 1.0)} {$xm + 1.0} {$sg * ($yu + 1.0)}
    }
}
set y_max [expr {max($y_top + $u_rise(0) + $u_w(0) / 2.0 + 1.0, $logic_top + 0.5)}]

# Join the edge rails and supply verticals through the drivers' supply bands
foreach side {left right} {
    # No device of the stage runs on vdd, so its rail is drawn on the left edge only, to carry the port.
    foreach net [expr {$side eq "left" ? {vpa vdd vss} : {vpa vss}}] {
        rect m4 [lindex [rail_span $net $side] 0] -$y_max [lindex [rail_span $net $side] 1] $y_max
    }
    foreach {net x} $edge_tm2 {
        set x0 [expr {$side eq "left" ? $x : $width - $x - $edge_tm2_w}]
        set x1 [expr {$x0 + $edge_tm2_w}]
        lassign [rail_span $net $side] r0 r1
        rect m7 $x0 -$y_max $x1 $y_max
        # vpa lands on the band above each E row and vss on the band below it
        foreach sg {1 -1} {
            set yE [expr {$sg * $row_y(E)}]
            set dy [expr {$sg * ($net eq "vpa" ? 1 : -1)}]
            via via6 $x0 {$yE + $dy * $band_lo} $x1 {$yE + $dy * $band_hi} none
            set v0 [expr {$band_lo + 0.32}]; set v1 [expr {$band_hi - 0.32}]
            rect m5 {$r0 - 0.1} {$yE + $dy * ($v0 - 0.1)} {$r1 + 0.1} {$yE + $dy * ($v1 + 0.1)}
            via via4 $r0 {$yE + $dy * $v0} $r1 {$yE + $dy * $v1} none
            via via5 $r0 {$yE + $dy * $v0} $r1 {$yE + $dy * $v1} none
        }
        if {$side eq "left"} { tag $net m7 $x0 -1.0 $x1 1.0 }
    }
}
lassign [rail_span vdd left] r0 r1
tag vdd m4 $r0 -1.0 $r1 1.0

# Write the wiring summary for layout/wiring.py: every element of each way's vpa, vss and out paths with the
# share of the path current that it carries (each half carries half; rows share by conducting fingers at code 4)
proc ncut {len border size space} {
    return [expr {max(0, int(floor(($len - 2 * $border + $space) / ($size + $space) + 1e-9)))}]
}
set conducting {bp 1 tp2 1 bn 1 tn2 1}
set band [expr {$band_hi - $band_lo}]
set fh [open $out_dir/output_stage_wiring.csv w]
puts $fh "path,way,side,column,element,fraction,layer,kind,a,b,c,d"
proc emit {args} { global fh; puts $fh [join $args ,] }
foreach s {p n} {
    set sg [expr {$s eq "p" ? 1 : -1}]
    for {set c 0} {$c < 6} {incr c} {
        set w [way_of $c]
        foreach {path rowset term} {vpa {A1 A2} s out_pmos {A1 A2} d vss {C1 C2} s out_nmos {C1 C2} d} {
            set net [expr {$path in {vpa vss} ? $path : "out"}]
            set xv [vert_x $c $net]

            # count the fingers that conduct in each row
            set total 0
            foreach r $rowset {
                set fing($r) 0
                foreach d $seg($s,$r,$c) { if {[dict exists $conducting [lindex $d 0]]} { incr fing($r) [lindex $d 1] } }
                incr total $fing($r)
            }
            foreach r $rowset {
                set f [expr {0.5 * $fing($r) / double($total)}]
                set ncont 0; set nv1 0; set nv2 0; set n34 0; set n5 0; set xl 1e9; set xh -1e9
                foreach d $seg($s,$r,$c) {
                    lassign $d kind nf fw lo hi
                    if {![dict exists $conducting $kind]} continue
                    set nstrip [expr {$term eq "d" ? $nf / 2 + 1 : ($nf + 1) / 2}]
                    incr ncont [expr {$nstrip * (int(floor(($fw - 0.3) / 0.34)) + 1)}]
                    incr nv1 [expr {$nstrip * [ncut [expr {$fw - 0.06}] 0.1 0.19 0.22]}]
                    incr nv2 [expr {$nstrip * [ncut [expr {$fw / 2.0 - 0.28}] 0.005 0.19 0.22]}]
                    set nrows [llength [cut_rows [expr {$fw / 2.0 - 0.03}]]]
                    incr n34 [expr {$nrows * [ncut [expr {$hi - $lo + 0.1}] 0.005 0.19 0.22]}]
                    incr n5 [expr {[ncut [expr {$hi - $lo}] 0.1 0.42 0.42] * [ncut [expr {$band - 0.64}] 0.1 0.42 0.42]}]
                    set xl [expr {min($xl, $lo)}]; set xh [expr {max($xh, $hi)}]
                }
                set n6 [expr {[ncut $tm2_w 0.5 0.9 1.06] * [ncut $band 0.5 0.9 1.06]}]
                emit $path $w $s $c "$r contacts" $f Cont cuts $ncont
                emit $path $w $s $c "$r via1" $f Via1 cuts $nv1
                emit $path $w $s $c "$r via2" $f Via2 cuts $nv2
                emit $path $w $s $c "$r via3" $f Via3 cuts $n34
                emit $path $w $s $c "$r via4" $f Via4 cuts $n34
                emit $path $w $s $c "$r topvia1" $f TopVia1 cuts $n5
                emit $path $w $s $c "$r band" $f TopMetal1 spread $xl $xh $xv $band
                emit $path $w $s $c "$r topvia2" $f TopVia2 cuts $n6
            }

            # follow the column's TopMetal2 vertical, which collects the rows in turn
            set yband [expr {($term eq "d" ? 1 : -1) * ($band_lo + $band_hi) / 2.0}]
            if {$net eq "out"} {
                lassign [expr {$path eq "out_nmos" ? {C2 C1} : {A2 A1}}] near far
                set f1 [expr {0.5 * $fing($near) / double($total)}]
                emit $path $w $s $c "vertical" $f1 TopMetal2 sheet [expr {abs($row_y($far) - $row_y($near))}] $tm2_w
                emit $path $w $s $c "vertical" 0.5 TopMetal2 sheet [expr {$y_top - $row_y($far) - $yband}] $tm2_w
                emit $path $w $s $c "U leg" 0.5 TopMetal2 sheet $u_rise($w) $u_w($w)
                emit $path $w $s $c "U" 0.5 TopMetal2 sheet $uh($w) $u_w($w)
            } else {
                lassign [expr {$net eq "vss" ? {C1 C2} : {A1 A2}}] far near
                set f1 [expr {0.5 * $fing($far) / double($total)}]
                emit $path $w $s $c "vertical" $f1 TopMetal2 sheet [expr {abs($row_y($far) - $row_y($near))}] $tm2_w
                lassign [dict get $mid_x $net] m0 m1
                set yt [expr {$mid_top - [dict get $mid_drop $net]}]
                emit $path $w $s $c "vertical" 0.5 TopMetal2 sheet [expr {$row_y($near) + $yband - $yt}] $tm2_w
                emit $path $w $s $c "vertical" 0.5 TopMetal2 sheet [expr {abs($sg * $yt - $bus_y($net$w))}] [expr {$m1 - $m0}]
                set n6 [expr {[ncut [expr {$m1 - $m0}] 0.5 0.9 1.06] * [ncut $bus_min_w 0.5 0.9 1.06]}]
                emit $path $w $s $c "bus topvia2" 0.5 TopVia2 cuts $n6
                emit $path $w $s $c "bus" 0.5 TopMetal1 sheet $bus_len($net$w) $bus_w($net$w)
            }
        }
    }
}
close $fh

# Write the layout
select top cell
gds write $out_dir/output_stage.gds
puts "output_stage: [format %.1f $width] x [format %.1f [expr {2 * $y_max}]] um"
foreach r {C2 C1 E A2 A1} { puts "row $r at [format %.2f $row_y($r)]" }
foreach w {0 1 2} {
    puts [format "way %d: out U %.2f um, vpa bus %.2f um, vss bus %.2f um" $w $u_w($w) $bus_w(vpa$w) $bus_w(vss$w)]
}
puts "middle buses half height [format %.2f $mid_half], logic to [format %.2f $logic_top]"
quit -noprompt
