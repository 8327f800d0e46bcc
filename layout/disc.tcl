load disc -force

# sizes, w and l of one finger
# mirror unit, 16/1 nf 2, one finger in each bias row
set unit {w 8 l 1}
set units {T 4 S 2 U 2}
set hyst {w 2.8 l 1}
set keep {w 3.2 l 1}

# first stage
set pair1 {w 5 l 0.5}
set pair1_rows {{B A A B} {A B B A}}
set cascode {w 2 l 0.15}
set cas_diode {w 0.42 l 6}
set switch {w 1 l 0.15}
set hold {w 4 l 2}

# second and third stage, one pattern for both pairs
set pair2 {w 2.25 l 0.25}
set pair3 {w 1.5 l 0.25}
set pair23_row {A B B A}
set mirror {w 4 l 0.35}
set turn {w 4 l 0.5}

# logic
set replica {wn 0.6 wp 1.2 l 0.15}
set inv {wn 0.5 wp 1 l 0.15}
set nand {wn 1 wp 1 l 0.15}
set pre {wn 4 wp 4 np 2 l 0.15}
set drive {wn 4 nn 4 wp 3 np 16 l 0.15}

# resistors, total l drawn as bars in series
set r_load1 {w 0.5 l 19 bars 2}
set r_cm1 {w 1 l 11 bars 1}
set r_bias {w 0.35 l 100 bars 9}
set r_load2 {w 0.5 l 28 bars 2}
set r_cm2 {w 1 l 10 bars 1}
set r_out {w 0.5 l 5 bars 1}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# place a kit device by its gate contact side: top or bot
# gencell puts the bounding box, not the origin, on the box, so the diffusion is
# found from the contact side. It can land up to 0.02 um off, so every metal1
# extension below overlaps its device stripe.
proc dev {name type x ref side args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args guard 0
    select cell $name
    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    set gap [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    switch $side {
        top { set y [expr {$ref + $gap + 0.185 - $height}] }
        bot { set y [expr {$ref - $gap - 0.185}] }
    }
    move to [q [expr {$x - $width / 2.0}]]um [q $y]um
    select clear
}

# source and drain stripe pitch of a finger of length l
proc pitch {l} { return [expr {max($l + 0.29, 0.48)}] }

# one finger with its diffusion edge at ref on the contact side; returns the
# left and right stripes and the gate pad
proc fet {name type x ref side w l} {
    if {$side == "top"} { set c {topc 1 botc 0} } else { set c {topc 0 botc 1} }
    dev $name $type $x $ref $side w $w l $l nf 1 {*}$c
    set sd [expr {[pitch $l] / 2.0}]
    set gap [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set pad [expr {$side == "top" ? $ref + $gap : $ref - $gap}]
    return [list [expr {$x - $sd}] [expr {$x + $sd}] $pad]
}

proc v1 {x y} {
    box [q [expr {$x - 0.13}]]um [q [expr {$y - 0.13}]]um [q [expr {$x + 0.13}]]um [q [expr {$y + 0.13}]]um
    sky130::via1_draw
}
proc v2 {x y} {
    box [q [expr {$x - 0.14}]]um [q [expr {$y - 0.14}]]um [q [expr {$x + 0.14}]]um [q [expr {$y + 0.14}]]um
    sky130::via2_draw
}
proc v12 {x y} { v1 $x $y; v2 $x $y }

proc track {x1 x2 y} { rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}] }
proc trunk {x y1 y2} { rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.2}] }
proc m1v {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc m1h {x1 x2 y} { rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }
proc m1bar {x1 x2 y} { rect m1 [expr {min($x1, $x2) - 0.115}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.115}] [expr {$y + 0.2}] }

# m2 track at y over every point, with a via1 at each m1 point and a via2 at each m3 point
proc net {y m1_points m3_points {others {}}} {
    set xs [concat $m1_points $m3_points $others]
    track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    foreach x $m1_points { v1 $x $y }
    foreach x $m3_points { v2 $x $y }
}

# gate stub from a pad to an m2 track at y
# The pad can sit 0.02 um off, so the joint stays inside its height.
proc stub {x pad y {to {}}} {
    m1v $x $pad $y
    if {$to != ""} {
        if {$y < $pad} { set y1 [expr {$pad - 0.135}]; set y2 [expr {$pad + 0.095}] } else { set y1 [expr {$pad - 0.095}]; set y2 [expr {$pad + 0.135}] }
        rect m1 [expr {min($x - 0.115, $to)}] $y1 [expr {max($x + 0.115, $to)}] $y2
    }
    v1 $x $y
}

# tap strip with its metal1 rail
proc tap {kind x1 x2 y} {
    if {$kind == "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $cont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $diff [expr {$x1 - 0.12}] [expr {$y - 0.2}] [expr {$x2 + 0.12}] [expr {$y + 0.2}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.165}] [expr {$x2 + 0.08}] [expr {$y + 0.165}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y - 0.3}] [expr {$x2 + 0.15}] [expr {$y + 0.3}]
}
proc vtap {kind x y1 y2} {
    if {$kind == "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $cont [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect $diff [expr {$x - 0.2}] [expr {$y1 - 0.12}] [expr {$x + 0.2}] [expr {$y2 + 0.12}]
    rect li [expr {$x - 0.165}] [expr {$y1 - 0.08}] [expr {$x + 0.165}] [expr {$y2 + 0.08}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1 [expr {$x - 0.3}] [expr {$y1 - 0.15}] [expr {$x + 0.3}] [expr {$y2 + 0.15}]
}

# Resistor of nb bars joined in series by m1 at alternate ends, drawn by the kit's
# 0.35 um generator at width w. Bar k is at x0 + k * (w + 0.48), first end at the
# bottom of bar 0. Returns the x of bar 0, the x of the last bar and whether the
# last end is at the top.
proc bar_pitch {w} { return [expr {$w + 0.48}] }
proc bar_height {spec} { return [expr {double([dict get $spec l]) / [dict get $spec bars] + 4.16}] }
proc res {name x0 bot spec} {
    set w [dict get $spec w]
    set nb [dict get $spec bars]
    set l [expr {double([dict get $spec l]) / $nb}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w wmax 0 l $l nx $nb guard 0
    select cell $name
    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    move to [q [expr {$x0 - $w / 2.0}]]um [q $bot]um
    select clear
    set top [expr {$bot + $l + 4.16}]
    set p [bar_pitch $w]
    for {set k 0} {$k < $nb - 1} {incr k} {
        set y [expr {$k % 2 ? $bot + 1.0 : $top - 1.0}]
        rect m1 [expr {$x0 + $k * $p}] [expr {$y - 0.2}] [expr {$x0 + ($k + 1) * $p}] [expr {$y + 0.2}]
    }
    return [list $x0 [expr {$x0 + ($nb - 1) * $p}] [expr {$nb % 2 == 0 ? 0 : 1}]]
}
proc res_top {bot spec} { return [expr {$bot + [bar_height $spec]}] }


# bias rows

set uw [dict get $unit w]
set ul [dict get $unit l]
set hw [dict get $hyst w]
set kw [dict get $keep w]
set bias_pitch [expr {[pitch $ul] + 0.61}]

# Bias rows: D the diode, H the hysteresis source, K and L the keep-alive pair,
# X and Y dummies. One finger of every unit goes in each row and the upper row is
# the lower one turned by 180 degrees about the centre, so every tail shares the
# diode's centroid and K and L are point symmetric about it.
proc bias_order {units} {
    set total 0
    dict for {unit count} $units { incr total $count }
    set n [expr {$total + 5}]
    set centre [expr {($n - 1) / 2}]
    set order [lrepeat $n {}]
    lset order 0 X
    lset order end X
    lset order [expr {$centre - 1}] K
    lset order $centre D
    lset order [expr {$centre + 1}] H
    # spread the units by smooth weighted round robin
    set credit [dict create]
    dict for {unit count} $units { dict set credit $unit 0 }
    for {set k 1} {$k < $n - 1} {incr k} {
        if {[lindex $order $k] != ""} { continue }
        set best ""
        dict for {unit count} $units {
            dict incr credit $unit $count
            if {$best == "" || [dict get $credit $unit] > [dict get $credit $best]} { set best $unit }
        }
        dict incr credit $best -$total
        lset order $k $best
    }
    return $order
}
set bias_row [bias_order $units]
set n_bias [llength $bias_row]

# drain track of each bias net, from the far edge for whole units and from the gate for the fractions
set bias_track {T 0.9 S 1.6 U 2.3 H 1.0 K 1.7 L 1.7}

set bias_x0 1.7
set bias_width [expr {$bias_x0 + ($n_bias - 1) * $bias_pitch + 1.4}]
set sd [expr {[pitch $ul] / 2.0}]
set vss0 0.6
set bot0 1.5
set top0 [expr {$bot0 + $uw}]
set bot1 [expr {$top0 + 1.2}]
set top1 [expr {$bot1 + $uw}]
set vss1 [expr {$top1 + 1.1}]
set ibd_y [expr {($top0 + $bot1) / 2.0}]

proc bias_y {unit row} {
    global bot0 top0 bot1 top1 bias_track
    set offset [dict get $bias_track $unit]
    if {$unit in {T S U}} {
        return [expr {$row == 0 ? $bot0 + $offset : $top1 - $offset}]
    }
    return [expr {$row == 0 ? $top0 - $offset : $bot1 + $offset}]
}

set drains [dict create]
for {set k 0} {$k < $n_bias} {incr k} {
    set x [expr {$bias_x0 + $k * $bias_pitch}]
    foreach row {0 1} {
        if {$row == 0} {
            set unit [lindex $bias_row $k]
        } else {
            set unit [lindex $bias_row [expr {$n_bias - 1 - $k}]]
            set unit [string map {H Y K L} $unit]
        }
        switch $unit {
            H - Y { set w $hw }
            K - L { set w $kw }
            default { set w $uw }
        }
        set name b$row$unit$k
        if {$row == 0} {
            set drain [expr {$x - $sd}]
            set source [expr {$x + $sd}]
            set rail $vss0
            set pads [expr {$top0 + 0.275}]
            set far [expr {$top0 - $w}]
            set inner [expr {$far + 0.3}]
        } else {
            set drain [expr {$x + $sd}]
            set source [expr {$x - $sd}]
            set rail $vss1
            set pads [expr {$bot1 - 0.275}]
            set far [expr {$bot1 + $w}]
            set inner [expr {$far - 0.3}]
        }
        if {$unit == "X" || $unit == "Y"} {
            # dummy, gate and both stripes on the rail
            if {$row == 0} {
                dev $name $nfet $x $far bot w $w l $ul nf 1 topc 0 botc 1
            } else {
                dev $name $nfet $x $far top w $w l $ul nf 1 topc 1 botc 0
            }
            rect m1 [expr {$x - $sd - 0.115}] [expr {min($rail, $inner)}] [expr {$x + $sd + 0.115}] [expr {max($rail, $inner)}]
            continue
        }
        if {$row == 0} {
            dev $name $nfet $x $top0 top w $w l $ul nf 1 topc 1 botc 0
        } else {
            dev $name $nfet $x $bot1 bot w $w l $ul nf 1 topc 0 botc 1
        }
        m1v $source $rail $inner
        if {$unit == "D"} {
            m1v $drain [expr {$row == 0 ? $top0 - 0.3 : $bot1 + 0.3}] $pads
            continue
        }
        v1 $drain [bias_y $unit $row]
        dict lappend drains $unit$row $drain
    }
}
# gate strap of both rows, IBD
rect m1 [expr {$bias_x0 + $bias_pitch - 0.6}] [expr {$top0 + 0.16}] [expr {$bias_x0 + ($n_bias - 2) * $bias_pitch + 0.6}] [expr {$bot1 - 0.16}]

# columns

set pw [dict get $pair1 w]
set pl [dict get $pair1 l]
set psd [expr {[pitch $pl] / 2.0}]
set pair_pitch [expr {max(2.0, [pitch $pl] + 1.2)}]
set pair_slots [expr {[llength [lindex $pair1_rows 0]] + 2}]
set xc1 [expr {2.0 + ($pair_slots - 1) / 2.0 * $pair_pitch}]
set pair1_end [expr {$xc1 + ($pair_slots - 1) / 2.0 * $pair_pitch + 0.75}]

# cascode column: pair output trunks, hysteresis trunk, hold capacitor,
# switches and cascodes about xcas
set sw_l [dict get $switch l]
set sw_half [expr {[pitch $sw_l] / 2.0 + 0.145}]
set hold_half [expr {[pitch [dict get $hold l]] / 2.0 + 0.145}]
set cas_l [dict get $cascode l]
set cas_dx [expr {max(0.7, [pitch $cas_l] / 2.0 + 0.5)}]
set cas_sd [expr {[pitch $cas_l] / 2.0}]
set x_dn [expr {$pair1_end + 0.6}]
set x_dp [expr {$x_dn + 0.7}]
set x_h [expr {$x_dp + 0.7}]
set x_hold [expr {$x_h + 0.5 + $hold_half}]
set x_ms2 [expr {$x_hold + $hold_half + 0.45 + $sw_half}]
set x_ms1 [expr {$x_ms2 + 1.1}]
set x_on [expr {$x_ms1 + [pitch $sw_l] / 2.0}]
set xcas [expr {$x_on + $cas_dx + $cas_sd}]
set x_op [expr {2 * $xcas - $x_on}]
set x_ms3 [expr {2 * $xcas - $x_ms1}]
set x_cm [expr {$x_ms2 - [pitch $sw_l] / 2.0}]
set x_en [expr {($x_cm + $x_on) / 2.0}]
set x_enb [expr {$x_cm - 0.75}]

# second and third pair column about xp2
set p2l [dict get $pair2 l]
set p3l [dict get $pair3 l]
set p23_pitch [expr {max([pitch $p2l], [pitch $p3l]) + 0.7}]
set p23_slots [expr {[llength $pair23_row] + 2}]
set xp2 [expr {$x_ms3 + $sw_half + 0.6 + ($p23_slots - 1) / 2.0 * $p23_pitch + 0.4}]
set p23_end [expr {$xp2 + ($p23_slots - 1) / 2.0 * $p23_pitch + 0.5}]
set x_pa [expr {$xp2 - 1.75}]
set x_pb [expr {$xp2 + 1.75}]
set x_d2n [expr {$xp2 - 1.05}]
set x_d2p [expr {$xp2 + 1.05}]
set x_s [expr {$xp2 - 0.35}]
set x_u [expr {$xp2 + 0.35}]

# bias trunks
set bias_trunk [dict create T $xc1 S $x_s U $x_u H $x_h K $x_pa L $x_pb]
dict for {unit xt} $bias_trunk {
    foreach row {0 1} {
        if {![dict exists $drains $unit$row]} { continue }
        set y [bias_y $unit $row]
        net $y {} [list $xt] [dict get $drains $unit$row]
    }
}

# pair rows

set ba [expr {$vss1 + 1.1}]
set ta [expr {$ba + $pw}]
set chan [list [expr {$ta + 0.95}] [expr {$ta + 1.55}] [expr {$ta + 2.15}] [expr {$ta + 2.75}]]
lassign $chan c1 c2 c3 c4
set bb [expr {$ta + 3.5}]
set tb [expr {$bb + $pw}]
set vss2 [expr {$tb + 1.1}]
set inn_y $c1
set inp_y $c2

# first pair, A is xm1 (INP, dn) and B is xm2 (INN, dp), one finger a unit
set pair_rows [list \
    [list $ba $ta top [lindex $pair1_rows 0] [expr {$ba + 1.0}] [expr {$ta - 1.6}] [expr {$ta - 0.8}]] \
    [list $bb $tb bot [lindex $pair1_rows 1] [expr {$tb - 1.0}] [expr {$bb + 0.8}] [expr {$bb + 1.6}]]]
set row_n 0
set stubs {}
set tail_ys {}
foreach row $pair_rows {
    lassign $row bot top side slots tail_y dn_y dp_y
    lappend tail_ys $tail_y
    set slots [list X {*}$slots X]
    set sources {}
    set dn {}
    set dp {}
    for {set k 0} {$k < $pair_slots} {incr k} {
        set x [expr {$xc1 + ($k - ($pair_slots - 1) / 2.0) * $pair_pitch}]
        set unit [lindex $slots $k]
        if {$unit == "X"} {
            # dummy, every terminal on VSS
            if {$side == "top"} {
                dev p$row_n$k $nlvt $x $bot bot w $pw l $pl nf 1 topc 0 botc 1
                rect m1 [expr {$x - $psd - 0.115}] [expr {$vss1 + 0.2}] [expr {$x + $psd + 0.115}] [expr {$bot + 0.3}]
            } else {
                dev p$row_n$k $nlvt $x $top top w $pw l $pl nf 1 topc 1 botc 0
                rect m1 [expr {$x - $psd - 0.115}] [expr {$top - 0.3}] [expr {$x + $psd + 0.115}] [expr {$vss2 - 0.2}]
            }
            continue
        }
        if {$side == "top"} {
            dev p$row_n$k $nlvt $x $top top w $pw l $pl nf 1 topc 1 botc 0
            set pad [expr {$top + 0.275}]
            set stub [expr {$x + 0.3}]
        } else {
            dev p$row_n$k $nlvt $x $bot bot w $pw l $pl nf 1 topc 0 botc 1
            set pad [expr {$bot - 0.275}]
            set stub [expr {$x - 0.3}]
        }
        # drains toward the centre of the row
        if {$k < $pair_slots / 2} { set dir 1 } else { set dir -1 }
        set drain [expr {$x + $dir * $psd}]
        set source [expr {$x - $dir * $psd}]
        rect m1 [expr {$x - 0.6}] [expr {$pad - 0.115}] [expr {$x + 0.6}] [expr {$pad + 0.115}]
        if {$unit == "A"} {
            set gate_y $inp_y
            v1 $drain $dn_y
            lappend dn $drain
        } else {
            set gate_y $inn_y
            v1 $drain $dp_y
            lappend dp $drain
        }
        m1v $stub $pad $gate_y
        v1 $stub $gate_y
        v1 $source $tail_y
        lappend sources $source
        lappend stubs $stub
    }
    net $tail_y {} [list $xc1] $sources
    if {$row_n == 0} {
        set dn_end [expr {$xcas - $cas_dx + $cas_sd}]
        set dp_end [expr {$xcas + $cas_dx - $cas_sd}]
    } else {
        set dn_end $x_dn
        set dp_end $x_dp
    }
    track [lindex $dn 0] $dn_end $dn_y
    track [lindex $dp 0] $dp_end $dp_y
    v2 $x_dn $dn_y
    v2 $x_dp $dp_y
    incr row_n
}
set in_x 0.9
set in_end [tcl::mathfunc::max {*}$stubs]
track $in_x $in_end $inn_y
track $in_x $in_end $inp_y
trunk $xc1 [bias_y T 0] [lindex $tail_ys 1]
trunk $x_dn [expr {$ta - 1.6}] [expr {$bb + 0.8}]
trunk $x_dp [expr {$ta - 0.8}] [expr {$bb + 1.6}]
set tail_riser [expr {$xc1 - ($pair_slots - 3) / 2.0 * $pair_pitch - $psd}]

# cascodes, xm3 on OUTN and xm4 on OUTP, sources inward
set cw [dict get $cascode w]
lassign [fet xm3c $nfet [expr {$xcas - $cas_dx}] $ta top $cw $cas_l] on_s dn_s cas_pad
lassign [fet xm4c $nfet [expr {$xcas + $cas_dx}] $ta top $cw $cas_l] dp_s op_s
v1 $dn_s [expr {$ta - 1.6}]
v1 $dp_s [expr {$ta - 0.8}]
set out_via [expr {$ta - $cw - 0.45}]
foreach x [list $x_on $x_op] {
    m1v $x [expr {$out_via - 0.25}] [expr {$ta - $cw + 0.3}]
    v12 $x $out_via
}
m1h [expr {$xcas - $cas_dx - 0.2}] [expr {$xcas + $cas_dx + 0.2}] $cas_pad
v12 $xcas [expr {$cas_pad + 0.06}]

# switches, xms3 the dummy on OUTP mirroring xms1 on OUTN, xms2 into cm, gates down
set sw_w [dict get $switch w]
lassign [fet xms2 $nfet $x_ms2 $bb bot $sw_w $sw_l] cm_s h2_s sw_pad
lassign [fet xms1 $nfet $x_ms1 $bb bot $sw_w $sw_l] h1_s
lassign [fet xms3 $nfet $x_ms3 $bb bot $sw_w $sw_l] ms3_d ms3_s
set sw_mid [expr {$bb + $sw_w / 2.0}]
m1bar $h2_s $h1_s $sw_mid
v12 $x_on $sw_mid
v12 $x_op $sw_mid
m1v $ms3_s [expr {$bb + 0.2}] [expr {$vss2 - 0.2}]
rect m1 [expr {$x_ms3 - 0.23}] [expr {$sw_pad - 0.115}] [expr {$ms3_s + 0.115}] [expr {$sw_pad + 0.115}]
m1v $ms3_s [expr {$sw_pad - 0.115}] [expr {$bb + 0.3}]
set cm_via [expr {$bb + $sw_w + 0.6}]
m1v $cm_s [expr {$bb + 0.2}] [expr {$cm_via + 0.25}]
v12 $cm_s $cm_via
stub $x_ms1 $sw_pad $c3 $x_ms1
stub $x_ms2 $sw_pad $c4 $x_ms2
net $c3 {} [list $x_en] [list $x_ms1]
net $c4 {} [list $x_enb] [list $x_ms2]

# hold capacitor on hsrc, gate down, both stripes on VSS
set hold_w [dict get $hold w]
lassign [fet xmk $nfet $x_hold $bb bot $hold_w [dict get $hold l]] k_l k_r hold_pad
foreach x [list $k_l $k_r] { m1v $x [expr {$bb + 0.3}] [expr {$vss2 - 0.2}] }
stub $x_hold $hold_pad $c1 $x_hold
net $c1 {} [list $x_h] [list $x_hold]
net $sw_mid [list [expr {($h2_s + $h1_s) / 2.0}]] [list $x_h]
trunk $x_h [bias_y H 0] $sw_mid

# second pair in the lower row, third pair above it, dummies at the ends,
# drains toward the middle and sources out to a tail track beyond the diffusion
proc pair_row {prefix spec top side gate_ys rail tail_y} {
    global nfet xp2 p23_pitch p23_slots pair23_row
    set w [dict get $spec w]
    set l [dict get $spec l]
    set fsd [expr {[pitch $l] / 2.0}]
    set slots [list X {*}$pair23_row X]
    set sources {}
    set drains {A {} B {}}
    set stubs {A {} B {}}
    for {set k 0} {$k < $p23_slots} {incr k} {
        set x [expr {$xp2 + ($k - ($p23_slots - 1) / 2.0) * $p23_pitch}]
        set unit [lindex $slots $k]
        lassign [fet $prefix$k $nfet $x $top $side $w $l] left right pad
        set far [expr {$side == "top" ? $top - $w : $top + $w}]
        if {$unit == "X"} {
            # dummy, every terminal on VSS
            foreach s [list $left $right] { m1v $s [expr {($far + $top) / 2.0}] $rail }
            rect m1 [expr {$x - 0.23}] [expr {$pad - 0.115}] [expr {$right + 0.115}] [expr {$pad + 0.115}]
            m1v $right $pad $top
            continue
        }
        if {$k < $p23_slots / 2} { set drain $right; set source $left } else { set drain $left; set source $right }
        m1v $source [expr {($far + $top) / 2.0}] $tail_y
        lappend sources $source
        dict lappend drains $unit $drain
        set s [expr {$side == "top" ? $x + 0.3 : $x - 0.3}]
        stub $s $pad [dict get $gate_ys $unit] $x
        dict lappend stubs $unit $s
    }
    track [tcl::mathfunc::min {*}$sources] [tcl::mathfunc::max {*}$sources] $tail_y
    foreach s $sources { v1 $s $tail_y }
    return [list $drains $stubs]
}

set p2w [dict get $pair2 w]
set p3w [dict get $pair3 w]
set tail2_y [expr {$ta - $p2w - 0.5}]
set tail3_y [expr {$bb + $p3w + 0.5}]
set d2p_y [expr {$ta - 0.4}]
set d2n_y [expr {$ta - 1.05}]
set pb_y [expr {$bb + 0.4}]
set pa_y [expr {$bb + 1.05}]
lassign [pair_row p2_ $pair2 $ta top [list A $c2 B $c1] [expr {$vss1 + 0.2}] $tail2_y] d2 s2
lassign [pair_row p3_ $pair3 $bb bot [list A $c4 B $c3] [expr {$vss2 - 0.2}] $tail3_y] d3 s3
net $d2n_y [dict get $d2 A] [list $x_d2n]
net $d2p_y [dict get $d2 B] [list $x_d2p]
net $pa_y [dict get $d3 A] [list $x_pa]
net $pb_y [dict get $d3 B] [list $x_pb]
v2 $x_s $tail2_y
v2 $x_u $tail3_y
trunk $x_s [bias_y S 0] $tail2_y
trunk $x_u [bias_y U 0] $tail3_y

# pair outputs into the gates
net $c2 {} [list $x_op] [dict get $s2 A]
net $c1 {} [list $x_on] [dict get $s2 B]
net $c4 {} [list $x_d2n] [dict get $s3 A]
net $c3 {} [list $x_d2p] [dict get $s3 B]

# rails
set rail_x1 0.5
tap p $rail_x1 [expr {$bias_width - 0.5}] $vss0
tap p $rail_x1 [expr {$p23_end}] $vss1
tap p $rail_x1 [expr {$p23_end}] $vss2

# resistors

set xmc_y [expr {$vss2 + 1.0}]
set r_bot [expr {$xmc_y + 1.6}]

# cascode bias diode under the bias resistor, source on the first pair's tail
set cdw [dict get $cas_diode w]
set cdl [dict get $cas_diode l]
set xmc_x [expr {$tail_riser + [pitch $cdl] / 2.0}]
lassign [fet xmc $nfet $xmc_x [expr {$xmc_y + $cdw}] top $cdw $cdl] mc_s mc_d mc_pad
trunk $tail_riser [lindex $tail_ys 1] [expr {$xmc_y + $cdw / 2.0}]
v2 $tail_riser [lindex $tail_ys 1]
v12 $mc_s [expr {$xmc_y + $cdw / 2.0}]
set vcas_y [expr {$mc_pad + 0.05}]
rect m1 $xmc_x [expr {$vcas_y - 0.2}] [expr {$mc_d + 0.115}] [expr {$vcas_y + 0.2}]
m1v $mc_d [expr {$xmc_y + 0.1}] $vcas_y

lassign [res xrb 1.3 $r_bot $r_bias] rb_0 rb_1
m1v $rb_0 [expr {$vcas_y - 0.2}] [expr {$r_bot + 0.5}]
net $vcas_y [list $mc_d $rb_0] [list $xcas]
trunk $xcas [expr {$cas_pad + 0.06}] $vcas_y

# first stage loads, mirrored about xcas, cm in the middle and its resistor beside xr2
set lp1 [bar_pitch [dict get $r_load1 w]]
set nb1 [dict get $r_load1 bars]
set out_y [expr {$r_bot + 0.8}]
set cm_y [expr {$r_bot + 1.6}]
lassign [res xr1 [expr {$xcas - $lp1 / 2.0 - ($nb1 - 1) * $lp1}] $r_bot $r_load1] r1_out r1_cm
lassign [res xr2 [expr {$xcas + $lp1 / 2.0}] $r_bot $r_load1] r2_cm r2_out
set cm1_x [expr {$r2_out + $lp1 / 2.0 + 0.5 + [dict get $r_cm1 w] / 2.0 + 0.3}]
res xrc1 $cm1_x $r_bot $r_cm1
net $out_y [list $r1_out] [list $x_on]
net $out_y [list $r2_out] [list $x_op]
trunk $x_on $out_via $out_y
trunk $x_op $out_via $out_y
net $cm_y [list $r1_cm $r2_cm $cm1_x] [list $x_cm]
trunk $x_cm $cm_via $cm_y

# second stage loads about xp2 and their common-mode resistor
set lp2 [bar_pitch [dict get $r_load2 w]]
set nb2 [dict get $r_load2 bars]
lassign [res xr21 [expr {$xp2 - $lp2 / 2.0 - ($nb2 - 1) * $lp2}] $r_bot $r_load2] r21_out r21_cm
lassign [res xr22 [expr {$xp2 + $lp2 / 2.0}] $r_bot $r_load2] r22_cm r22_out
set cm2_x [expr {$r22_out + $lp2 / 2.0 + 0.5 + [dict get $r_cm2 w] / 2.0 + 0.3}]
res xrc2 $cm2_x $r_bot $r_cm2
net $out_y [list $r21_out] [list $x_d2n]
net $out_y [list $r22_out] [list $x_d2p]
trunk $x_d2n $d2n_y $out_y
trunk $x_d2p $d2p_y $out_y
net $cm_y [list $r21_cm $r22_cm $cm2_x] {}

set r_top $r_bot
foreach spec [list $r_load1 $r_cm1 $r_bias $r_load2 $r_cm2] { set r_top [expr {max($r_top, [res_top $r_bot $spec])}] }
set vdd_y [expr {$r_top + 1.0}]

# resistor ends on VDD
foreach {x spec} [list $cm1_x $r_cm1 $cm2_x $r_cm2 $rb_1 $r_bias] {
    m1v $x [expr {[res_top $r_bot $spec] - 0.5}] $vdd_y
}

# logic rows

set fsd [expr {[pitch [dict get $drive l]] / 2.0}]
set lg 1.1
set lp_w [dict get $mirror w]
set ln_w [dict get $turn w]
foreach group [list $replica $inv $nand $pre $drive] {
    set lp_w [expr {max($lp_w, [dict get $group wp])}]
    set ln_w [expr {max($ln_w, [dict get $group wn])}]
}
set lp_top [expr {$vdd_y + 0.9 + $lp_w}]
set g [list]
for {set k 0} {$k < 5} {incr k} { lappend g [expr {$lp_top + 1.0 + 0.6 * $k}] }
lassign $g g1 g2 g3 g4 g5
set ln_bot [expr {$lp_top + 4.3}]
set ln_top [expr {$ln_bot + $ln_w}]
set vss3 [expr {$ln_top + 0.9}]
set lp_pad [expr {$lp_top + 0.32}]
set ln_pad [expr {$ln_bot - 0.275}]

# pfet under nfet at x with the gates joined; returns the four stripes
proc column {name x wp wn l} {
    global pfet nfet lp_top ln_bot lp_pad ln_pad
    set stripes {}
    if {$wp > 0} { lappend stripes {*}[lrange [fet ${name}p $pfet $x $lp_top top $wp $l] 0 1] }
    if {$wn > 0} { lappend stripes {*}[lrange [fet ${name}n $nfet $x $ln_bot bot $wn $l] 0 1] }
    if {$wp > 0 && $wn > 0} { m1v $x $lp_pad $ln_pad }
    return $stripes
}
proc to_vdd {x w} { global lp_top vdd_y; m1v $x [expr {$lp_top - $w + 0.1}] $vdd_y }
proc to_vss {x w} { global ln_bot vss3; m1v $x [expr {$ln_bot + $w - 0.1}] $vss3 }
proc p_mid {w} { global lp_top; return [expr {$lp_top - $w / 2.0}] }
proc n_mid {w} { global ln_bot; return [expr {$ln_bot + $w / 2.0}] }

# drain of a pfet and an nfet joined on m3
proc join_drains {x wp wn} {
    v12 $x [p_mid $wp]
    v12 $x [n_mid $wn]
    trunk $x [p_mid $wp] [n_mid $wn]
}

# driver, at l 0.15 the kit alternates the gate contacts, so both sides are strapped
set wo_n [dict get $drive wn]
set wo_p [dict get $drive wp]
set nf_n [dict get $drive nn]
set nf_p [dict get $drive np]
set op_half [expr {$nf_p * $fsd}]
set on_half [expr {$nf_n * $fsd}]
set vtap_x 1.3
set xo [expr {$vtap_x + 0.75 + $op_half}]
set join_x [expr {$xo + $op_half + 0.55}]
dev xmo1 $nfet $xo $ln_bot bot w $wo_n l [dict get $drive l] nf $nf_n topc 0 botc 1
dev xmo2 $pfet $xo $lp_top top w $wo_p l [dict get $drive l] nf $nf_p topc 1 botc 0
set on_top [expr {$ln_bot + $wo_n + 0.275}]
set op_bot [expr {$lp_top - $wo_p - 0.32}]
rect m1 [expr {$xo - $on_half - 0.145}] [expr {$ln_pad - 0.115}] [expr {$join_x + 0.115}] [expr {$ln_pad + 0.115}]
rect m1 [expr {$xo - $on_half - 0.145}] [expr {$on_top - 0.115}] [expr {$join_x + 0.115}] [expr {$on_top + 0.115}]
rect m1 [expr {$xo - $op_half - 0.145}] [expr {$lp_pad - 0.115}] [expr {$join_x + 0.115}] [expr {$lp_pad + 0.115}]
rect m1 [expr {$xo - $op_half - 0.145}] [expr {$op_bot - 0.115}] [expr {$join_x + 0.115}] [expr {$op_bot + 0.115}]
m1v $join_x [expr {$op_bot - 0.115}] [expr {$on_top + 0.115}]

set on_vsso [expr {$ln_bot + 0.5}]
set on_hit [expr {$ln_bot + 1.5}]
set op_vddo [expr {$lp_top - 0.5}]
set op_hit [expr {$lp_top - 1.5}]
set drv_y [expr {$lp_top - 3.1}]
set hits {}
set vssos {}
for {set i 0} {$i <= $nf_n} {incr i} {
    set x [expr {$xo - $on_half + $i * 2 * $fsd}]
    if {$i % 2} { v1 $x $on_hit; lappend hits $x } else { v1 $x $on_vsso; lappend vssos $x }
}
track [tcl::mathfunc::min {*}$hits] [tcl::mathfunc::max {*}$hits] $on_hit
set vddos {}
set hits {}
for {set i 0} {$i <= $nf_p} {incr i} {
    set x [expr {$xo - $op_half + $i * 2 * $fsd}]
    if {$i % 2} { v1 $x $op_hit; lappend hits $x } else { v1 $x $op_vddo; lappend vddos $x }
}
track [tcl::mathfunc::min {*}$hits] [tcl::mathfunc::max {*}$hits] $op_hit
set hit_x [expr {$xo + $fsd}]
v2 $hit_x $on_hit
v2 $hit_x $op_hit
trunk $hit_x $on_hit $op_hit

# predriver, drains toward the driver
set pre_l [dict get $pre l]
set pre_wp [dict get $pre wp]
set pre_wn [dict get $pre wn]
set x_pre [expr {$join_x + 0.9}]
set drvs [list $join_x]
for {set k 0} {$k < [dict get $pre np]} {incr k} {
    set x [expr {$x_pre + $k * $lg}]
    lassign [column xmp$k $x $pre_wp [expr {$k == 0 ? $pre_wn : 0}] $pre_l] d s nd ns
    lappend drvs $d
    lappend vddos $s
    v1 $s $op_vddo
    if {$k == 0} {
        join_drains $d $pre_wp $pre_wn
        v1 $ns $on_vsso
        lappend vssos $ns
    }
}
set pre_end [expr {$x_pre + ([dict get $pre np] - 1) * $lg}]
rect m1 [expr {$x_pre - 0.23}] [expr {$lp_pad - 0.115}] [expr {$pre_end + 0.23}] [expr {$lp_pad + 0.115}]
net $drv_y [lrange $drvs 1 end] {} [list $join_x]
v1 $join_x $drv_y
net $on_vsso {} {} $vssos
net $op_vddo [list $vtap_x] {} $vddos
v1 $x_pre $g5

# VDDO well with its own tap at the left edge
set well_o [expr {$pre_end + 0.385 + 0.35}]
vtap n $vtap_x [expr {$lp_top - $lp_w + 0.2}] [expr {$lp_top - 0.2}]
rect nwell [expr {$vtap_x - 0.45}] [expr {$lp_top - $lp_w - 0.5}] $well_o [expr {$lp_pad + 0.35}]

# replica fingers outside the first inverter's, drains of the inverter inward
set well_l [expr {$well_o + 1.4}]
set r_wn [dict get $replica wn]
set r_wp [dict get $replica wp]
set r_l [dict get $replica l]
set x_r1 [expr {$well_l + 0.8}]
set x_i1 [expr {$x_r1 + $lg}]
set x_i2 [expr {$x_i1 + $lg}]
set x_r2 [expr {$x_i2 + $lg}]
lassign [column xmr_a $x_r1 $r_wp $r_wn $r_l] ref_a s_a
lassign [column xmi_a $x_i1 $r_wp $r_wn $r_l] si_a fire_a
lassign [column xmi_b $x_i2 $r_wp $r_wn $r_l] fire_b si_b
lassign [column xmr_b $x_r2 $r_wp $r_wn $r_l] s_b ref_b
foreach x [list $s_a $si_a $si_b $s_b] { to_vdd $x $r_wp; to_vss $x $r_wn }
set x_fire [expr {($fire_a + $fire_b) / 2.0}]
m1bar $fire_a $fire_b [p_mid $r_wp]
m1bar $fire_a $fire_b [n_mid $r_wn]
join_drains $x_fire $r_wp $r_wn
foreach x [list $ref_a $ref_b] { join_drains $x $r_wp $r_wn }
net $g3 [list $x_r1 $x_r2] [list $ref_a $ref_b]
v2 $x_fire $g5

# complement of fire
set inv_l [dict get $inv l]
set x_i3 [expr {$x_r2 + $lg + 0.2}]
lassign [column xmi3 $x_i3 [dict get $inv wp] [dict get $inv wn] $inv_l] fireb_x s_i3
to_vdd $s_i3 [dict get $inv wp]
to_vss $s_i3 [dict get $inv wn]
join_drains $fireb_x [dict get $inv wp] [dict get $inv wn]
v1 $x_i3 $g5
v2 $fireb_x $g4

# pmos mirrors, each diode between its two outputs, the pairs mirrored about xp2
set mw [dict get $mirror w]
set ml [dict get $mirror l]
set xp_pitch [expr {[pitch $ml] + 0.66}]
set names {xp3a xp1 xp3b xp4b xp2 xp4a}
set drain_side {1 -1 -1 1 1 -1}
set xp_x {}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$xp2 + ($k - 2.5) * $xp_pitch}]
    lappend xp_x $x
    lassign [fet [lindex $names $k] $plvt $x $lp_top top $mw $ml] left right
    set dir [lindex $drain_side $k]
    set drain [expr {$dir > 0 ? $right : $left}]
    set source [expr {$dir > 0 ? $left : $right}]
    to_vdd $source $mw
    dict set xp_drain [lindex $names $k] $drain
}
foreach {first last} {0 2 3 5} {
    m1bar [expr {[lindex $xp_x $first] - 0.12}] [expr {[lindex $xp_x $last] + 0.12}] [expr {$lp_pad + 0.05}]
}
foreach diode {xp1 xp2} { m1v [dict get $xp_drain $diode] [expr {$lp_top - 0.3}] $lp_pad }
set mp_y [expr {$lp_top - 1.0}]
set x_out [expr {$xp2 - 2.5 * $xp_pitch + 0.65}]
set x_nd [expr {2 * $xp2 - $x_out}]
net $mp_y [list [dict get $xp_drain xp3a] [dict get $xp_drain xp3b]] [list $x_out]
net $mp_y [list [dict get $xp_drain xp4a] [dict get $xp_drain xp4b]] [list $x_nd]
foreach {x unit row} [list $x_pa K 0 $x_pb L 1] {
    v12 $x [expr {$lp_pad + 0.05}]
    trunk $x [bias_y $unit $row] [expr {$lp_pad + 0.05}]
}

# nmos turn-around above the mirrors, xn1 the diode on nd, xn2 on out
set tw [dict get $turn w]
set tl [dict get $turn l]
set tn_dx [expr {[pitch $tl] / 2.0 + 0.45}]
lassign [fet xn2 $nfet [expr {$xp2 - $tn_dx}] $ln_bot bot $tw $tl] out_n vss_a
lassign [fet xn1 $nfet [expr {$xp2 + $tn_dx}] $ln_bot bot $tw $tl] vss_b nd_n
to_vss $vss_a $tw
to_vss $vss_b $tw
set nd_bar $ln_pad
m1h [expr {$xp2 - $tn_dx - 0.23}] [expr {$x_nd + 0.18}] $nd_bar
m1v $nd_n $nd_bar [expr {$ln_bot + 0.3}]
v12 $x_nd $nd_bar
trunk $x_nd $mp_y $nd_bar
set out_n_y [n_mid $tw]
net $out_n_y [list $out_n] [list $x_out]
trunk $x_out $mp_y $out_n_y
net $g2 [list $x_i1 $x_i2] [list $x_out]

# NAND latch: xna drives EN, xnb drives ENB
set nd_l [dict get $nand l]
set nd_wp [dict get $nand wp]
set nd_wn [dict get $nand wn]
set x_na [expr {[lindex $xp_x 5] + [pitch $ml] / 2.0 + 0.145 + 1.0}]
set cols {}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x_na + $k * $lg}]
    lappend cols $x
    lassign [column xn$k $x $nd_wp $nd_wn $nd_l] pl pr nl nr
    to_vdd $pr $nd_wp
    if {$k % 2} { to_vss $nr $nd_wn }
    dict set nand_s $k [list $pl $pr $nl $nr]
}
lassign $cols xa1 xa2 xb1 xb2
set lat_y [expr {$lp_top - 0.5}]
set stack_y [n_mid $nd_wn]
foreach {a b} {0 1 2 3} {
    set first [dict get $nand_s $a]
    set second [dict get $nand_s $b]
    net $lat_y [list [lindex $first 0] [lindex $second 0]] [list [lindex $first 0]]
    v12 [lindex $first 2] $stack_y
    trunk [lindex $first 0] $lat_y $stack_y
    m1bar [lindex $first 3] [lindex $second 2] $stack_y
}
set en_x [lindex [dict get $nand_s 0] 0]
set enb_x [lindex [dict get $nand_s 2] 0]
net $g1 [list $xb2] [list $en_x]
net $g2 [list $xa2] [list $enb_x]
net $g4 [list $xa1] [list $fireb_x]
net $g5 [list $x_pre $x_i3 $xb1] [list $x_fire]

# EN and ENB down to the switches, across the resistor band
set en_jog [expr {$r_bot + 3.0}]
set enb_jog [expr {$r_bot + 3.6}]
net $en_jog {} [list $x_en $en_x]
net $enb_jog {} [list $x_enb $enb_x]
trunk $x_en $c3 $en_jog
trunk $x_enb $c4 $enb_jog
trunk $en_x $en_jog $lat_y
trunk $enb_x $enb_jog $lat_y

# out to ref resistor under the inverters
set r3_x [expr {$x_i1 - 0.4}]
set x_refr [expr {$x_i1 + 1.5}]
res xr3 $r3_x $r_bot $r_out
set r3_top [res_top $r_bot $r_out]
v12 $r3_x [expr {$r_bot + 0.8}]
trunk $r3_x [expr {$r_bot + 0.8}] $g2
v2 $r3_x $g2
track $r3_x $x_out $g2
rect m1 [expr {$r3_x - 0.2}] [expr {$r3_top - 1.0 - 0.2}] [expr {$x_refr + 0.18}] [expr {$r3_top - 1.0 + 0.2}]
v12 $x_refr [expr {$r3_top - 1.0}]
trunk $x_refr [expr {$r3_top - 1.0}] $g3
net $g3 {} [list $x_refr] [list $ref_a $ref_b]

# rails, wells and taps
set width [expr {max($bias_width, $p23_end, [lindex $cols end] + 1.2)}]
set well_r [expr {[lindex $cols end] + 0.385 + 0.4}]
rect m1 0.25 0.3 0.7 [expr {$vss3 + 0.3}]
tap p $rail_x1 [expr {$width - 0.5}] $vss3
tap n [expr {$well_l + 0.4}] [expr {$well_r - 0.4}] $vdd_y
rect m1 [expr {$vtap_x + 0.5}] [expr {$vdd_y - 0.3}] [expr {$width - 0.5}] [expr {$vdd_y + 0.3}]
rect nwell $well_l [expr {$vdd_y - 0.6}] $well_r [expr {$lp_pad + 0.35}]

# ports
proc port {name layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
}
port INP metal2 $in_x $inp_y
port INN metal2 $in_x $inn_y
port HIT metal3 $hit_x [expr {($on_hit + $op_hit) / 2.0}]
port IBD metal1 [expr {$bias_x0 + 2 * $bias_pitch}] $ibd_y
port VDD metal1 [expr {$width - 1.0}] $vdd_y
port VSS metal1 2.0 $vss0
port VDDO metal1 $vtap_x [expr {$lp_top - $lp_w / 2.0}]
port VSSO metal2 [lindex $vssos 0] $on_vsso

puts "cell [format %.2f $width] x [format %.2f [expr {$vss3 + 0.6}]]"
select top cell
gds write disc.gds
quit -noprompt
