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

proc v1 {x y} {
    box [q [expr {$x - 0.13}]]um [q [expr {$y - 0.13}]]um [q [expr {$x + 0.13}]]um [q [expr {$y + 0.13}]]um
    sky130::via1_draw
}
proc v2 {x y} {
    box [q [expr {$x - 0.14}]]um [q [expr {$y - 0.14}]]um [q [expr {$x + 0.14}]]um [q [expr {$y + 0.14}]]um
    sky130::via2_draw
}
proc v12 {x y} { v1 $x $y; v2 $x $y }

proc track {x1 x2 y} { rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}] }
proc trunk {x y1 y2} { rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}] }
proc m1v {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

# tap strip with its metal1 rail
proc tap {kind x1 x2 y} {
    if {$kind == "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $cont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $diff [expr {$x1 - 0.12}] [expr {$y - 0.2}] [expr {$x2 + 0.12}] [expr {$y + 0.2}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.165}] [expr {$x2 + 0.08}] [expr {$y + 0.165}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y - 0.3}] [expr {$x2 + 0.15}] [expr {$y + 0.3}]
}

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set xc 15.5

# rails
set vss0 0.6
set vss2 10.6
set vss5 31.5
set vdd8 41.9
set pb 35.9
foreach y [list $vss0 $vss2 $vss5] { tap p 0.5 30.1 $y }
tap n 0.8 29.2 $vdd8
rect nwell 0.5 [expr {$pb - 0.6}] 29.6 [expr {$vdd8 + 0.6}]
rect m1 0.3 0.3 0.8 31.8
rect m1 29.8 0.3 30.3 31.8

# bias row: tail T, hysteresis H, diode D, dummies at the ends
set bot 1.5
set top 9.5
set order {X T H1 T H2 T D T H3 T H4 T X}
for {set k 0} {$k < 13} {incr k} {
    set x [expr {$xc + ($k - 6) * 2.2}]
    set left [expr {$x - 0.645}]
    set right [expr {$x + 0.645}]
    set unit [lindex $order $k]
    if {$unit == "X"} {
        dev bx$k $nfet $x $bot bot w 8 l 1 nf 1 topc 0 botc 1
        rect m1 [expr {$x - 0.76}] [expr {$vss0 + 0.2}] [expr {$x + 0.76}] [expr {$bot + 0.2}]
        continue
    }
    dev b$unit$k $nfet $x $top top w 8 l 1 nf 1 topc 1 botc 0
    switch $unit {
        T  { v1 $left [expr {$bot + 1.6}]; m1v $right $vss0 [expr {$bot + 0.3}] }
        H1 { v1 $left [expr {$bot + 5.2}]; v1 $right [expr {$bot + 4.0}] }
        H2 { v1 $left [expr {$bot + 4.0}]; v1 $right [expr {$bot + 2.8}] }
        H3 - H4 { v1 $left [expr {$bot + 2.8}]; m1v $right $vss0 [expr {$bot + 0.3}] }
        D  { m1v $left $top [expr {$top + 0.2}]; m1v $right $vss0 [expr {$bot + 0.3}] }
    }
}
set x1 [expr {$xc - 5 * 2.2}]
set x11 [expr {$xc + 5 * 2.2}]
rect m1 [expr {$x1 - 0.48}] [expr {$top + 0.16}] [expr {$x11 + 0.48}] [expr {$top + 0.39}]
track [expr {$x1 - 0.645}] [expr {$x11 - 0.645}] [expr {$bot + 1.6}]
track [expr {$xc - 2 * 2.2 + 0.645}] [expr {$xc + 4 * 2.2 - 0.645}] [expr {$bot + 2.8}]
track [expr {$xc - 4 * 2.2 + 0.645}] [expr {$xc - 2 * 2.2 - 0.645}] [expr {$bot + 4.0}]
set hsrc_x 10.0
set ibd_x 12.2
track [expr {$xc - 4 * 2.2 - 0.645}] $hsrc_x [expr {$bot + 5.2}]
v2 $hsrc_x [expr {$bot + 5.2}]
v12 $ibd_x [expr {$top + 0.275}]
v2 $xc [expr {$bot + 1.6}]

# input pair, A is xm1 (INP, OUTN) and B is xm2 (INN, OUTP), units of two fingers
set inn_y 20.7
set inp_y 21.5
set rows {{11.7 19.7 top {X B A A B X}} {22.4 30.4 bot {X A B B A X}}}
set row_n 0
foreach row $rows {
    lassign $row bot top side units
    set tail_y [expr {$bot + 1.6}]
    set outn_y [expr {$bot + 5.6}]
    set outp_y [expr {$bot + 6.8}]
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$xc + ($k - 2.5) * 2.6}]
        set unit [lindex $units $k]
        if {$unit == "X"} {
            # dummy, every terminal on VSS
            if {$side == "top"} {
                dev p$row_n$k $nfet $x $bot bot w 8 l 0.6 nf 2 topc 0 botc 1
                rect m1 [expr {$x - 1.005}] [expr {$vss2 + 0.2}] [expr {$x + 1.005}] [expr {$bot + 0.2}]
            } else {
                dev p$row_n$k $nfet $x $top top w 8 l 0.6 nf 2 topc 1 botc 0
                rect m1 [expr {$x - 1.005}] [expr {$top - 0.2}] [expr {$x + 1.005}] [expr {$vss5 - 0.2}]
            }
            continue
        }
        if {$side == "top"} {
            dev p$row_n$k $nfet $x $top top w 8 l 0.6 nf 2 topc 1 botc 0
            set pad [expr {$top + 0.275}]
            set stub [expr {$x + 0.445}]
        } else {
            dev p$row_n$k $nfet $x $bot bot w 8 l 0.6 nf 2 topc 0 botc 1
            set pad [expr {$bot - 0.275}]
            set stub [expr {$x - 0.445}]
        }
        rect m1 [expr {$x - 0.725}] [expr {$pad - 0.115}] [expr {$x + 0.725}] [expr {$pad + 0.115}]
        if {$unit == "A"} { set gate_y $inp_y; set out_y $outn_y } else { set gate_y $inn_y; set out_y $outp_y }
        m1v $stub [expr {min($pad, $gate_y)}] [expr {max($pad, $gate_y)}]
        v1 $stub $gate_y
        v1 $x $out_y
        v1 [expr {$x - 0.89}] $tail_y
        v1 [expr {$x + 0.89}] $tail_y
    }
    track [expr {$xc - 1.5 * 2.6 - 0.89}] [expr {$xc + 1.5 * 2.6 + 0.89}] $tail_y
    v2 $xc $tail_y
    incr row_n
}
track 7.6 23.4 $inn_y
track 7.6 23.4 $inp_y

# pair outputs, alike in both rows
set outp_x 6.3
set outn_x 8.3
track 6.0 23.3 17.3
track 6.0 23.3 18.5
track 2.7 28.5 28.0
track 2.7 28.5 29.2
foreach y {17.3 28.0} { v2 $outn_x $y }
foreach y {18.5 29.2} { v2 $outp_x $y }

# load resistors, outputs at the top end
dev xr2 sky130_fd_pr__res_high_po_0p35 3.0 20.6 mid w 0.35 l 14
dev xr1 sky130_fd_pr__res_high_po_0p35 5.3 20.6 mid w 0.35 l 14
v1 3.0 29.2
v1 5.3 28.0
rect m1 2.875 12.45 5.425 12.75
set mid_x 4.15
v12 $mid_x 12.6

# dout mirror, beside pair row 1
foreach {name x} {xm6 25.9 xm6r 28.1} {
    dev $name $nfet $x 22.4 bot w 8 l 1 nf 1 topc 0 botc 1
    m1v [expr {$x + 0.645}] 30.1 [expr {$vss5 - 0.2}]
    v12 [expr {$x - 0.645}] 27.0
}
rect m1 25.42 22.01 28.58 22.24
m1v 27.455 22.1 22.4
set cs_x 25.255
set rep_x 27.455

# small nmos row
set nb 32.2
dev xms3 $nlvt 5.0 [expr {$nb + 1}] top w 1 l 0.5 nf 1 topc 1 botc 0
m1v 4.605 $vss5 33.59
# gate on its own source
rect m1 4.49 33.36 5.23 33.59
v1 5.395 32.7
track 5.395 $outp_x 32.7
v2 $outp_x 32.7
dev xms1 $nlvt 9.2 [expr {$nb + 1}] top w 1 l 0.5 nf 1 topc 1 botc 0
v1 8.805 32.7
track $outn_x 8.805 32.7
v2 $outn_x 32.7
v1 9.595 32.7
m1v 9.2 33.4 34.5
v1 9.2 34.5
dev xms2 $nlvt 10.8 [expr {$nb + 1}] top w 1 l 0.5 nf 1 topc 1 botc 0
v1 10.405 32.7
track 9.595 10.405 32.7
v2 $hsrc_x 32.7
v12 11.195 32.7
rect m1 10.57 33.36 [expr {$ibd_x + 0.18}] 33.59
v12 $ibd_x 33.475
foreach {name x} {xmo1a 15.8 xmo1b 17.4} {
    dev $name $nfet $x [expr {$nb + 2.4}] top w 2.4 l 0.15 nf 1 topc 1 botc 0
    rect m1 [expr {$x - 0.145}] 34.8 [expr {$x + 0.145}] [expr {$pb - 0.3}]
}
m1v 15.58 $vss5 [expr {$nb + 0.3}]
m1v 17.62 $vss5 [expr {$nb + 0.3}]
v1 16.02 33.4
v1 17.18 33.4
track 16.02 17.18 33.4
v2 16.6 33.4
dev xmi3 $nfet 20.6 [expr {$nb + 2}] top w 2 l 0.15 nf 1 topc 1 botc 0
m1v 20.82 $vss5 [expr {$nb + 0.3}]
v12 20.38 33.2
m1v 20.6 34.4 [expr {$pb - 0.3}]
v1 20.6 34.5
dev xmi1 $nlvt 21.9 [expr {$nb + 1}] top w 1 l 0.15 nf 1 topc 1 botc 0
m1v 22.12 $vss5 [expr {$nb + 0.3}]
v12 21.68 32.7
m1v 21.9 33.4 [expr {$pb - 0.3}]
v1 21.9 33.9

# pmos row
set pg [expr {$pb - 0.32}]
dev xm3 $pfet 4.0 $pb bot w 5 l 1 nf 4 topc 0 botc 1
dev xm4 $pfet 10.0 $pb bot w 5 l 1 nf 4 topc 0 botc 1
rect m1 1.585 [expr {$pg - 0.13}] 12.415 [expr {$pg + 0.13}]
v12 $mid_x $pg
foreach x {1.42 4.0 6.58 7.42 10.0 12.58} { m1v $x [expr {$pb + 4.5}] [expr {$vdd8 - 0.2}] }
set load_y [expr {$pb + 1.2}]
foreach x {2.71 5.29 8.71 11.29} { v1 $x $load_y }
track 2.71 $outp_x $load_y
track $outn_x 11.29 $load_y
v2 $outp_x $load_y
v2 $outn_x $load_y

# driver, at l 0.15 the kit alternates the gate contacts, so both sides are strapped
dev xmo2 $pfet 16.6 [expr {$pb + 1.5}] mid w 3 l 0.15 nf 12
set gt [expr {$pb + 3.32}]
rect m1 13.0 [expr {$pg - 0.13}] 19.58 [expr {$pg + 0.13}]
rect m1 13.0 [expr {$gt - 0.115}] 19.385 [expr {$gt + 0.115}]
rect m1 13.0 [expr {$pg - 0.13}] 13.23 [expr {$gt + 0.115}]
set hit_y [expr {$pb + 1.0}]
set vdd_y [expr {$pb + 2.2}]
for {set i 0} {$i <= 12} {incr i} {
    set x [expr {16.6 + ($i - 6) * 0.48}]
    if {$i % 2} { v1 $x $hit_y } else { v1 $x $vdd_y }
}
track 14.2 19.0 $hit_y
track 13.72 19.48 $vdd_y
foreach x {13.72 19.48} {
    rect m2 [expr {$x - 0.13}] $vdd_y [expr {$x + 0.13}] $vdd8
    v1 $x $vdd8
}
v1 19.4 $pg
track 19.4 20.38 $pg
v2 20.38 $pg

dev xmi4 $pfet 20.6 $pb bot w 4 l 0.15 nf 1 topc 0 botc 1
m1v 20.82 [expr {$pb + 3.5}] [expr {$vdd8 - 0.2}]
v12 20.38 [expr {$pb + 2}]
dev xmi2 $pfet 21.9 $pb bot w 1 l 0.15 nf 1 topc 0 botc 1
m1v 22.12 [expr {$pb + 0.7}] [expr {$vdd8 - 0.2}]
v12 21.68 [expr {$pb + 0.5}]
dev xm5 $pfet 25.9 $pb bot w 4 l 0.5 nf 1 topc 0 botc 1
dev xm5r $pfet 28.1 $pb bot w 4 l 0.5 nf 1 topc 0 botc 1
m1v 26.295 [expr {$pb + 3.5}] [expr {$vdd8 - 0.2}]
m1v 28.495 [expr {$pb + 3.5}] [expr {$vdd8 - 0.2}]
v12 25.9 $pg
v12 28.1 $pg
set jog_y [expr {$pb + 1.6}]
v2 $cs_x $jog_y
track $cs_x 25.505 $jog_y
v1 25.505 $jog_y
v2 $rep_x $jog_y
track $rep_x 27.705 $jog_y
v1 27.705 $jog_y

# nets across rows
track 9.2 21.68 34.5
v2 21.68 34.5
track 21.9 $cs_x 33.9
v2 $cs_x 33.9
v2 25.9 29.2
v2 28.1 28.0
trunk $xc 3.1 24.0
trunk $hsrc_x 6.7 32.7
trunk $ibd_x 9.775 33.475
trunk $mid_x 12.6 $pg
trunk $outp_x 18.5 $load_y
trunk $outn_x 17.3 $load_y
trunk $cs_x 27.0 $jog_y
trunk $rep_x 27.0 $jog_y
trunk 25.9 29.2 $pg
trunk 28.1 28.0 $pg
trunk 11.195 32.7 $vdd8
v12 11.195 $vdd8
trunk 16.6 33.4 $hit_y
v2 16.6 $hit_y
trunk 20.38 33.2 [expr {$pb + 2}]
trunk 21.68 32.7 [expr {$pb + 0.5}]

# ports
proc port {name layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
}
port INP metal2 8.0 $inp_y
port INN metal2 8.0 $inn_y
port HIT metal2 17.6 $hit_y
port IBD metal1 $xc 9.775
port VDD metal1 1.0 $vdd8
port VSS metal1 0.55 $vss0

select top cell
gds write disc.gds
quit -noprompt
