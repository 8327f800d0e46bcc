load disc -force

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# place a kit device by its gate contact side: top, bot or mid (both sides)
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
        mid { set y [expr {$ref - $height / 2.0}] }
    }
    move to [q [expr {$x - $width / 2.0}]]um [q $y]um
    select clear
}

# source and drain stripe pitch of a finger of length l
proc pitch {l} { return [expr {max($l + 0.29, 0.48)}] }

proc v1 {x y} {
    box [q [expr {$x - 0.13}]]um [q [expr {$y - 0.13}]]um [q [expr {$x + 0.13}]]um [q [expr {$y + 0.13}]]um
    sky130::via1_draw
}
proc v2 {x y} {
    box [q [expr {$x - 0.14}]]um [q [expr {$y - 0.14}]]um [q [expr {$x + 0.14}]]um [q [expr {$y + 0.14}]]um
    sky130::via2_draw
}
proc v12 {x y} { v1 $x $y; v2 $x $y }

# via stack on a gate pad, set off from the diffusion on side dir (1 above, -1 below)
proc gate_via {x pad dir} {
    set y [expr {$pad + $dir * 0.06}]
    rect m1 [expr {$x - 0.18}] [expr {min($pad - $dir * 0.115, $y + $dir * 0.13)}] [expr {$x + 0.18}] [expr {max($pad - $dir * 0.115, $y + $dir * 0.13)}]
    v12 $x $y
}

proc track {x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}
proc trunk {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
}
proc m1v {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}
proc m1h {x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}
proc m2v {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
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

# resistors drawn by the kit's 0.35 um generator, widened; the generator places
# nx bars 1.48 um apart in one implant window
proc res {name x bot w l {nx 1}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w wmax 0 l $l nx $nx guard 0
    select cell $name
    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    move to [q [expr {$x - $width / 2.0}]]um [q $bot]um
    select clear
}
proc res_top {bot l} { return [expr {$bot + $l + 4.16}] }

# sources and drains of an nf finger device at x, counted from its outer side dir (-1 left, 1 right)
proc stripes {x l nf dir} {
    set sources {}
    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        set s [expr {$x - $dir * ($i - $nf / 2.0) * [pitch $l]}]
        if {$i % 2} { lappend drains $s } else { lappend sources $s }
    }
    return [list $sources $drains]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# sizes, w per finger
set bias {w 8 l 1}
set hyst {w 6 l 1}
set pair1 {w 6 l 0.9}
set dse {w 6 l 0.5 nf 1}
set mirror {w 8 l 0.5 nf 1}
set switch {w 1 l 0.15}
set load1 {w 1 l 11}
set cm1 {w 0.35 l 5.2}
set load2 {w 1 l 20}

# mirror units of two fingers: tails of the first pair (T) and of the single-ended stage (S)
set units {T 8 S 4}

# first pair fingers, lower and upper row, A for xm1 and B for xm2
set pair1_rows {{B A A B} {A B B A}}

# logic in fingers of one width, nmos and pmos counts, widths and length
set inv1 {nn 3 np 3 wn 0.7 wp 1.4 l 0.25}
set inv2 {nn 1 np 1 wn 1.5 wp 3 l 0.15}
set pre {nn 1 np 2 wn 5 wp 5 l 0.15}
set replica {nn 2 np 2 wn 0.7 wp 1.4 l 0.25}
set drive_n {nf 4 w 3}
set drive_p {nf 16 w 3}

set bias_pitch 1.9
set pair_pitch 2.0
set finger_pitch 1.1

# Bias rows: D the diode, H the hysteresis source, X dummies. One finger of every
# unit goes in each row, and the upper row is the lower one turned by 180 degrees
# about the centre, so every tail shares the diode's centroid.
proc bias_order {units} {
    set total 0
    dict for {unit count} $units { incr total $count }
    set n [expr {$total + 4}]
    set centre [expr {($n - 1) / 2}]
    set order [lrepeat $n {}]
    lset order 0 X
    lset order end X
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
set bias_track {T 1.0 S 2.4 H 6.6}

# columns across the cell
set bias_x0 1.7
set pair_slots [expr {[llength [lindex $pair1_rows 0]] + 2}]
set xc1 [expr {2.0 + ($pair_slots - 1) / 2.0 * $pair_pitch}]
set op_half [expr {[dict get $drive_p nf] * [pitch 0.15] / 2.0}]
set xo [expr {1.76 + $op_half}]
set col_b [expr {$xo + $op_half + 1.46}]
set col_c [expr {$col_b + ([dict get $pre np] - 1) * $finger_pitch + 1.6}]
set col_d [expr {$col_c + ([dict get $inv2 np] - 1) * $finger_pitch + 1.45}]
set col_d_end [expr {$col_d + ([dict get $inv1 np] - 1) * $finger_pitch}]
set pair1_end [expr {$xc1 + ($pair_slots - 1) / 2.0 * $pair_pitch + 0.75}]
set s1_x [expr {$pair1_end + 1.85}]
set xr1_x [expr {$s1_x - 0.74}]
set xr2_x [expr {$s1_x + 0.74}]
set xrc1_x [expr {$s1_x + 1.895}]
set xs [expr {max($col_d_end + 3.0, $xrc1_x + 4.75)}]
set col_r [expr {$xs + 3.0}]
set col_r_end [expr {$col_r + ([dict get $replica np] - 1) * $finger_pitch}]
set width [expr {max($bias_x0 + ([llength $bias_row] - 1) * $bias_pitch + 1.4, $col_r_end + 3.3)}]
set load2_x [expr {$width - 1.2}]

# rows up the cell
set bw [dict get $bias w]
set bl [dict get $bias l]
set hw [dict get $hyst w]
set sd [expr {[pitch $bl] / 2.0}]
set vss0 0.6
set bot0 1.5
set top0 [expr {$bot0 + $bw}]
set bot1 [expr {$top0 + 1.2}]
set top1 [expr {$bot1 + $bw}]
set vss1 [expr {$top1 + 1.1}]
set ibd_y [expr {($top0 + $bot1) / 2.0}]
set pw [dict get $pair1 w]
set pl [dict get $pair1 l]
set psd [expr {[pitch $pl] / 2.0}]
set ba [expr {$vss1 + 1.1}]
set ta [expr {$ba + $pw}]
set inn_y [expr {$ta + 1.0}]
set inp_y [expr {$ta + 1.8}]
set bb [expr {$ta + 2.7}]
set tb [expr {$bb + $pw}]
set vss2 [expr {$tb + 1.1}]
set ln_w [dict get $drive_n w]
foreach group [list $inv1 $inv2 $pre $replica] { set ln_w [expr {max($ln_w, [dict get $group wn])}] }
set lp_w [expr {max([dict get $drive_p w], [dict get $mirror w])}]
foreach group [list $inv1 $inv2 $pre $replica] { set lp_w [expr {max($lp_w, [dict get $group wp])}] }
set ln_top [expr {$vss2 + 1.1 + $ln_w}]
set ln_pad [expr {$ln_top + 0.275}]
set lp_bot [expr {$ln_top + 1.3}]
set lp_pad [expr {$lp_bot - 0.325}]
set jog_y [expr {($ln_pad + $lp_pad) / 2.0}]
set vdd_y [expr {$lp_bot + $lp_w + 1.0}]
set fsd [expr {[pitch 0.15] / 2.0}]

# bias rows, drains on the m2 track of their net
set drains [dict create]
set n [llength $bias_row]
for {set k 0} {$k < $n} {incr k} {
    set x [expr {$bias_x0 + $k * $bias_pitch}]
    foreach row {0 1} {
        if {$row == 0} {
            set unit [lindex $bias_row $k]
        } else {
            set unit [lindex $bias_row [expr {$n - 1 - $k}]]
            if {$unit == "H"} { set unit Y }
        }
        if {$unit == "H" || $unit == "Y"} { set w $hw } else { set w $bw }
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
                dev $name $nfet $x $far bot w $w l $bl nf 1 topc 0 botc 1
            } else {
                dev $name $nfet $x $far top w $w l $bl nf 1 topc 1 botc 0
            }
            rect m1 [expr {$x - $sd - 0.115}] [expr {min($rail, $inner)}] [expr {$x + $sd + 0.115}] [expr {max($rail, $inner)}]
            continue
        }
        if {$row == 0} {
            dev $name $nfet $x $top0 top w $w l $bl nf 1 topc 1 botc 0
        } else {
            dev $name $nfet $x $bot1 bot w $w l $bl nf 1 topc 0 botc 1
        }
        m1v $source $rail $inner
        if {$unit == "D"} {
            m1v $drain [expr {$row == 0 ? $top0 - 0.3 : $bot1 + 0.3}] $pads
            continue
        }
        set offset [dict get $bias_track $unit]
        set y [expr {$row == 0 ? $bot0 + $offset : $top1 - $offset}]
        v1 $drain $y
        dict lappend drains $unit$row $drain
    }
}
# gate strap of both rows
rect m1 [expr {$bias_x0 + $bias_pitch - 0.6}] [expr {$top0 + 0.16}] [expr {$bias_x0 + ($n - 2) * $bias_pitch + 0.6}] [expr {$bot1 - 0.16}]

# column of each bias net: the first pair's tail under its centre, the others
# under the single-ended stage
set bias_trunk [dict create T $xc1 S $xs H [expr {$xs + 3.9}]]
dict for {unit xt} $bias_trunk {
    foreach row {0 1} {
        if {![dict exists $drains $unit$row]} { continue }
        set xs_row [dict get $drains $unit$row]
        set y [expr {$row == 0 ? $bot0 + [dict get $bias_track $unit] : $top1 - [dict get $bias_track $unit]}]
        track [tcl::mathfunc::min $xt {*}$xs_row] [tcl::mathfunc::max $xt {*}$xs_row] $y
        v2 $xt $y
    }
}

# rails
set rail_x1 0.5
foreach y [list $vss0 $vss1] { tap p $rail_x1 [expr {$width - 0.5}] $y }
tap p $rail_x1 [expr {$load2_x - 1.5}] $vss2
rect m1 0.25 0.3 0.7 [expr {$ln_top - 1.8}]

# first stage loads and their common-mode resistor beside the first pair,
# cm at the bottom
set s1_bot [expr {$vss1 + 0.7}]
res xl1 $s1_x $s1_bot [dict get $load1 w] [dict get $load1 l] 2
res xc1 $xrc1_x $s1_bot [dict get $cm1 w] [dict get $cm1 l]
set cm1_y [expr {$s1_bot + 0.8}]
rect m1 [expr {$xr1_x - 0.45}] [expr {$cm1_y - 0.2}] [expr {$xrc1_x + 0.125}] [expr {$cm1_y + 0.2}]
set cm1_x [expr {$s1_x + 0.005}]
v12 $cm1_x $cm1_y
set ends_y [expr {[res_top $s1_bot [dict get $load1 l]] - 1.0}]

# first pair, A is xm1 (INP, OUTN) and B is xm2 (INN, OUTP), one finger a unit
set pair_rows [list \
    [list $ba $ta top [lindex $pair1_rows 0] [expr {$ba + 1.0}] [expr {$ta - 1.6}] [expr {$ta - 0.8}]] \
    [list $bb $tb bot [lindex $pair1_rows 1] [expr {$tb - 1.0}] [expr {$bb + 0.8}] [expr {$bb + 1.6}]]]
set row_n 0
set pair_out {}
set stubs {}
foreach row $pair_rows {
    lassign $row bot top side units tail_y outn_y outp_y
    lappend pair_out $outn_y $outp_y
    set units [list X {*}$units X]
    set first_src {}
    for {set k 0} {$k < $pair_slots} {incr k} {
        set x [expr {$xc1 + ($k - ($pair_slots - 1) / 2.0) * $pair_pitch}]
        set unit [lindex $units $k]
        if {$unit == "X"} {
            # dummy, every terminal on VSS
            if {$side == "top"} {
                dev p$row_n$k $nfet $x $bot bot w $pw l $pl nf 1 topc 0 botc 1
                rect m1 [expr {$x - $psd - 0.115}] [expr {$vss1 + 0.2}] [expr {$x + $psd + 0.115}] [expr {$bot + 0.3}]
            } else {
                dev p$row_n$k $nfet $x $top top w $pw l $pl nf 1 topc 1 botc 0
                rect m1 [expr {$x - $psd - 0.115}] [expr {$top - 0.3}] [expr {$x + $psd + 0.115}] [expr {$vss2 - 0.2}]
            }
            continue
        }
        if {$side == "top"} {
            dev p$row_n$k $nfet $x $top top w $pw l $pl nf 1 topc 1 botc 0
            set pad [expr {$top + 0.275}]
            set stub [expr {$x + 0.3}]
        } else {
            dev p$row_n$k $nfet $x $bot bot w $pw l $pl nf 1 topc 0 botc 1
            set pad [expr {$bot - 0.275}]
            set stub [expr {$x - 0.3}]
        }
        # drains toward the centre of the row
        if {$k < $pair_slots / 2} { set dir 1 } else { set dir -1 }
        set drain [expr {$x + $dir * $psd}]
        set source [expr {$x - $dir * $psd}]
        rect m1 [expr {$x - 0.6}] [expr {$pad - 0.115}] [expr {$x + 0.6}] [expr {$pad + 0.115}]
        if {$unit == "A"} { set gate_y $inp_y; set out_y $outn_y } else { set gate_y $inn_y; set out_y $outp_y }
        m1v $stub $pad $gate_y
        v1 $stub $gate_y
        v1 $drain $out_y
        v1 $source $tail_y
        if {$first_src == ""} { set first_src $source; set first_drain $drain }
        set last_src $source
        lappend stubs $stub
    }
    track $first_src $last_src $tail_y
    v2 $xc1 $tail_y
    if {$row_n == 0} { set out_end $xr2_x } else { set out_end [expr {$xs + 0.45}] }
    track $first_drain $out_end $outn_y
    track $first_drain $out_end $outp_y
    v2 $xr1_x $outn_y
    v2 $xr2_x $outp_y
    incr row_n
}
set in_x 0.9
set in_end [tcl::mathfunc::max {*}$stubs]
track $in_x $in_end $inn_y
track $in_x $in_end $inp_y
trunk $xc1 [expr {$bot0 + [dict get $bias_track T]}] [expr {$tb - 1.0}]

# pair outputs up to the loads, alike
set out_top [lindex $pair_out 3]
foreach x [list $xr1_x $xr2_x] {
    v12 $x $ends_y
    trunk $x [lindex $pair_out 0] $ends_y
}

# pair of the single-ended stage (xm3 on OUTP, xm4 on OUTN) and the steering
# switches, mirrored about xs
set w3 [dict get $dse w]
set l3 [dict get $dse l]
set nf3 [dict get $dse nf]
set se_top [expr {$ba + $w3}]
set se_pad [expr {$se_top + 0.275}]
set tail3_y [expr {$ba + 0.5}]
set xa_y [expr {$ba + 1.3}]
set xb_y [expr {$ba + 2.1}]
set sw_y [expr {$se_top - 0.5}]
set hsrc_y [expr {$se_top - 1.25}]
set pair_dx [expr {max(1.0, $nf3 * [pitch $l3] / 2.0 + 0.4)}]
set gate_half [expr {($nf3 - 1) * [pitch $l3] / 2.0 + $l3 / 2.0}]
set tail3_x 0
foreach {name dir} {xm3 -1 xm4 1} {
    set x [expr {$xs + $dir * $pair_dx}]
    dev $name $nfet $x $se_top top w $w3 l $l3 nf $nf3 topc 1 botc 0
    lassign [stripes $x $l3 $nf3 $dir] sources drains
    foreach s $sources { v1 $s $tail3_y; set tail3_x [expr {max($tail3_x, abs($s - $xs))}] }
    foreach d $drains { v1 $d [expr {$dir < 0 ? $xb_y : $xa_y}] }
    # gate pads out to the riser beside the axis
    set riser [expr {$xs + $dir * 0.45}]
    rect m1 [expr {min($x - $gate_half, $riser - 0.18)}] [expr {$se_pad - 0.115}] [expr {max($x + $gate_half, $riser + 0.18)}] [expr {$se_pad + 0.135}]
    gate_via $riser $se_pad 1
    trunk $riser $sw_y $out_top
    v2 $riser $sw_y
}
track [expr {$xs - $tail3_x}] [expr {$xs + $tail3_x}] $tail3_y
v2 $xs $tail3_y
trunk $xs [expr {$bot0 + [dict get $bias_track S]}] $tail3_y
v2 [expr {$xs - 0.45}] [lindex $pair_out 3]
v2 [expr {$xs + 0.45}] [lindex $pair_out 2]

# switches, xms3 the dummy on OUTP, xms1 into OUTN, xms2 into cm
set ssd [expr {[pitch [dict get $switch l]] / 2.0}]
foreach {name dx} {xms3 -3.2 xms1 3.2 xms2 4.6} {
    dev $name $nfet [expr {$xs + $dx}] $se_top top {*}$switch nf 1 topc 1 botc 0
}
set x [expr {$xs - 3.2}]
v1 [expr {$x + $ssd}] $sw_y
track [expr {$x + $ssd}] [expr {$xs - 0.45}] $sw_y
rect m1 [expr {$x - $ssd - 0.135}] $vss1 [expr {$x - $ssd + 0.115}] [expr {$se_pad + 0.115}]
rect m1 [expr {$x - $ssd - 0.135}] [expr {$se_pad - 0.115}] [expr {$x + 0.145}] [expr {$se_pad + 0.115}]
set x [expr {$xs + 3.2}]
v1 [expr {$x - $ssd}] $sw_y
track [expr {$xs + 0.45}] [expr {$x - $ssd}] $sw_y
m1v [expr {$x + $ssd}] $hsrc_y [expr {$sw_y + 0.2}]
gate_via $x $se_pad 1
set x [expr {$xs + 4.6}]
m1v [expr {$x - $ssd}] $hsrc_y [expr {$sw_y + 0.2}]
m1h [expr {$xs + 3.2 + $ssd - 0.115}] [expr {$x - $ssd + 0.115}] $hsrc_y
v12 [expr {$xs + 3.9}] $hsrc_y
trunk [expr {$xs + 3.9}] [expr {$bot0 + [dict get $bias_track H]}] $hsrc_y
gate_via $x $se_pad 1
set cm1_riser [expr {$x + $ssd}]
v12 $cm1_riser $sw_y
trunk $cm1_riser $vss1 $sw_y
v2 $cm1_riser $vss1
track $cm1_x $cm1_riser $vss1
v2 $cm1_x $vss1
trunk $cm1_x $cm1_y $vss1

# load of xa to ref, xa at the bottom next to the pair and ref at the top next to
# the replica
set load2_bot [expr {$vss1 + 0.7}]
res xl2 $load2_x $load2_bot [dict get $load2 w] [dict get $load2 l]
set ref_y [expr {[res_top $load2_bot [dict get $load2 l]] - 1.0}]

# xa and xb out to their risers beside the pair, alike, and xa on to its load
set xab_x1 [expr {$xs - 1.8}]
set xab_x2 [expr {$xs + 1.8}]
track $xab_x1 $xab_x2 $xb_y
track $xab_x1 $load2_x $xa_y
v1 $load2_x $xa_y
v2 $xab_x1 $xb_y
v2 $xab_x2 $xa_y

# an inverter column of nf1 fingers from x0, nmos under pmos with the gates joined
# between the rows and the drains on the side dir; returns the strap's free end
proc column {name x0 group dir} {
    global nfet pfet ln_top ln_pad lp_bot lp_pad vss2 vdd_y finger_pitch
    set l [dict get $group l]
    set fsd [expr {[pitch $l] / 2.0}]
    set wn [dict get $group wn]
    set wp [dict get $group wp]
    set nn [dict get $group nn]
    set np [dict get $group np]
    set count [expr {max($nn, $np)}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $finger_pitch}]
        if {$k < $nn} {
            dev ${name}n$k $nfet $x $ln_top top w $wn l $l nf 1 topc 1 botc 0
            m1v [expr {$x - $dir * $fsd}] [expr {$vss2 + 0.2}] [expr {$ln_top - $wn + 0.2}]
            v1 [expr {$x + $dir * $fsd}] [expr {$ln_top - 0.2}]
        }
        if {$k < $np} {
            dev ${name}p$k $pfet $x $lp_bot bot w $wp l $l nf 1 topc 0 botc 1
            m1v [expr {$x - $dir * $fsd}] [expr {$lp_bot + $wp - 0.2}] [expr {$vdd_y - 0.2}]
            v1 [expr {$x + $dir * $fsd}] [expr {$lp_bot + 0.25}]
        }
        if {$k < $nn && $k < $np} {
            m2v [expr {$x + $dir * $fsd}] [expr {$ln_top - 0.35}] [expr {$lp_bot + 0.4}]
        }
    }
    set x_end [expr {$x0 + ($count - 1) * $finger_pitch}]
    if {$nn > 1} { track [expr {$x0 + $dir * $fsd}] [expr {$x0 + ($nn - 1) * $finger_pitch + $dir * $fsd}] [expr {$ln_top - 0.2}] }
    if {$np > 1} { track [expr {$x0 + $dir * $fsd}] [expr {$x0 + ($np - 1) * $finger_pitch + $dir * $fsd}] [expr {$lp_bot + 0.25}] }
    rect m1 [expr {$x0 - 0.145}] [expr {$ln_pad - 0.115}] [expr {$x_end + 0.745}] [expr {$lp_pad + 0.115}]
    return [expr {$x_end + 0.565}]
}

# predriver and inverters, outputs to the left
set en_y [expr {$ln_top - 2.2}]
set enb_y [expr {$ln_top - 1.2}]
set en_strap [column xpre $col_b $pre -1]
set enb_strap [column xinv2 $col_c $inv2 -1]
set xa_strap [column xinv1 $col_d $inv1 -1]

# ENB: drains of the first inverter, gates of the second and of xms2
set enb_drain [expr {$col_d - [pitch [dict get $inv1 l]] / 2.0}]
m2v $enb_drain $enb_y [expr {$ln_top - 0.35}]
track $enb_strap [expr {$xs + 4.6}] $enb_y
m2v $enb_strap $enb_y $jog_y
v1 $enb_strap $jog_y
v2 [expr {$xs + 4.6}] $enb_y
trunk [expr {$xs + 4.6}] $se_pad $enb_y

# EN: drains of the second inverter, gates of the predriver and of xms1
set en_drain [expr {$col_c - $fsd}]
m2v $en_drain $en_y [expr {$ln_top - 0.35}]
track $en_drain [expr {$xs + 3.2}] $en_y
track $en_strap $en_drain $jog_y
v1 $en_strap $jog_y
v2 [expr {$xs + 3.2}] $en_y
trunk [expr {$xs + 3.2}] $se_pad $en_y

# xa into the first inverter
track $xa_strap $xab_x2 $jog_y
v1 $xa_strap $jog_y
v2 $xab_x2 $jog_y

# driver, at l 0.15 the kit alternates the gate contacts, so both sides are strapped
set nf_n [dict get $drive_n nf]
set nf_p [dict get $drive_p nf]
set wo_n [dict get $drive_n w]
set wo_p [dict get $drive_p w]
dev xmo1 $nfet $xo $ln_top top w $wo_n l 0.15 nf $nf_n topc 1 botc 0
dev xmo2 $pfet $xo $lp_bot bot w $wo_p l 0.15 nf $nf_p topc 0 botc 1
set on_half [expr {$nf_n * $fsd}]
set join_x [expr {$xo - $op_half - 0.65}]
rect m1 $join_x [expr {$ln_pad - 0.115}] [expr {$xo + $op_half + 0.745}] [expr {$lp_pad + 0.115}]
set on_bot [expr {$ln_top - $wo_n - 0.275}]
set op_top [expr {$lp_bot + $wo_p + 0.325}]
rect m1 $join_x [expr {$on_bot - 0.115}] [expr {$xo + $on_half + 0.145}] [expr {$on_bot + 0.115}]
rect m1 $join_x [expr {$op_top - 0.115}] [expr {$xo + $op_half + 0.145}] [expr {$op_top + 0.115}]
rect m1 $join_x [expr {$on_bot - 0.115}] [expr {$join_x + 0.23}] [expr {$op_top + 0.115}]

# drv: predriver drains to the driver gates
set drv_x [expr {$col_b - $fsd}]
set drv_strap [expr {$xo + $op_half + 0.565}]
track $drv_strap $drv_x $jog_y
v1 $drv_strap $jog_y
m2v $drv_x [expr {$lp_bot + 0.25}] $jog_y

set on_vss [expr {$ln_top - 2.1}]
set on_hit [expr {$ln_top - 0.9}]
for {set i 0} {$i <= $nf_n} {incr i} {
    set x [expr {$xo - $on_half + $i * 2 * $fsd}]
    if {$i % 2} { v1 $x $on_hit } else { v1 $x $on_vss }
}
track [expr {$xo - $on_half + 2 * $fsd}] [expr {$xo + $on_half - 2 * $fsd}] $on_hit
track 0.475 [expr {$xo + $on_half}] $on_vss
v1 0.475 $on_vss
set op_hit [expr {$lp_bot + 1.0}]
set op_vdd [expr {$lp_bot + 2.2}]
for {set i 0} {$i <= $nf_p} {incr i} {
    set x [expr {$xo - $op_half + $i * 2 * $fsd}]
    if {$i % 2} { v1 $x $op_hit } else { v1 $x $op_vdd }
}
track [expr {$xo - $op_half + 2 * $fsd}] [expr {$xo + $op_half - 2 * $fsd}] $op_hit
track [expr {$xo - $op_half}] [expr {$xo + $op_half}] $op_vdd
foreach x [list [expr {$xo - $op_half}] [expr {$xo + $op_half}]] {
    m2v $x $op_vdd $vdd_y
    v1 $x $vdd_y
}
set hit_x [expr {$xo + $fsd}]
v2 $hit_x $on_hit
v2 $hit_x $op_hit
trunk $hit_x $on_hit $op_hit

# pmos mirror load, xm6 the diode on xb and xm7 on xa, drains in the middle
set mw [dict get $mirror w]
set ml [dict get $mirror l]
set mnf [dict get $mirror nf]
set m_dx [expr {$mnf * [pitch $ml] / 2.0 + 0.45}]
set m_half [expr {($mnf - 1) * [pitch $ml] / 2.0 + $ml / 2.0 + 0.23}]
set src_y [expr {$lp_bot + 0.35}]
foreach {name dir riser} [list xm6 -1 $xab_x1 xm7 1 $xab_x2] {
    set x [expr {$xs + $dir * $m_dx}]
    dev $name $pfet $x $lp_bot bot w $mw l $ml nf $mnf topc 0 botc 1
    lassign [stripes $x $ml $mnf $dir] sources drains
    foreach s $sources { m1v $s [expr {$lp_bot + $mw - 0.3}] [expr {$vdd_y - 0.2}] }
    foreach d $drains { v1 $d $src_y }
    track $riser [lindex $drains 0] $src_y
    v2 $riser $src_y
    trunk $riser [expr {$dir < 0 ? $xb_y : $xa_y}] $src_y
}
rect m1 [expr {$xs - $m_dx - $m_half}] [expr {$lp_pad - 0.115}] [expr {$xs + $m_dx + $m_half}] [expr {$lp_pad + 0.115}]
# the diode's drain joins the gate strap, between its gate pads when it has two
set d [lindex [stripes [expr {$xs - $m_dx}] $ml $mnf -1] 1 0]
set fill [expr {$mnf > 1 ? 0.165 : 0.115}]
rect m1 [expr {$d - $fill}] [expr {$lp_pad - 0.115}] [expr {$d + $fill}] [expr {$lp_bot + 0.3}]

# replica of the first inverter on ref, gates and drains joined
set ref_strap [column xrep $col_r $replica 1]
set rsd [expr {[pitch [dict get $replica l]] / 2.0}]
for {set k 0} {$k < [dict get $replica nn]} {incr k} { v1 [expr {$col_r + $k * $finger_pitch + $rsd}] $jog_y }
set ref_x [expr {$ref_strap + 0.18}]
m1v $ref_x $jog_y $ref_y
rect m1 [expr {$ref_x - 0.115}] [expr {$ref_y - 0.2}] $load2_x [expr {$ref_y + 0.2}]

# supply rail, n-well, and vdd to the common-mode resistor
set well_x2 [expr {$col_r_end + 1.0}]
tap n 1.0 [expr {$well_x2 - 0.4}] $vdd_y
rect nwell 0.7 [expr {$ln_top + 0.6}] $well_x2 [expr {$vdd_y + 0.6}]
set xc1_end [expr {[res_top $s1_bot [dict get $cm1 l]] - 1.0}]
v12 $xrc1_x $xc1_end
v12 $xrc1_x $vdd_y
trunk $xrc1_x $xc1_end $vdd_y

# ports
proc port {name layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
}
port INP metal2 $in_x $inp_y
port INN metal2 $in_x $inn_y
port HIT metal2 $xo $op_hit
port IBD metal1 [expr {$bias_x0 + 2 * $bias_pitch}] $ibd_y
port VDD metal1 2.0 $vdd_y
port VSS metal1 2.0 $vss0

select top cell
gds write disc.gds
quit -noprompt
