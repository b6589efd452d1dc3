drc off
snap internal

# drawing helpers, in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# m3 riser with a via2 at each y
proc riser {x ys {width 0.5}} {
    set ys [lsort -real $ys]
    vwire m3 $x [lindex $ys 0] [lindex $ys end] $width
    foreach y $ys {via2 $x $y}
}

proc label_port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc tap_band {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set inner [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]]
    rect $contact {*}$inner
    rect mcon {*}$inner
}

proc guard {diff contact x1 y1 x2 y2} {
    set t 0.41
    tap_band $diff $contact $x1 $y1 $x2 [expr {$y1 + $t}]
    tap_band $diff $contact $x1 [expr {$y2 - $t}] $x2 $y2
    tap_band $diff $contact $x1 $y1 [expr {$x1 + $t}] $y2
    tap_band $diff $contact [expr {$x2 - $t}] $y1 $x2 $y2
}

# kit device, placed by its diffusion centre

proc device {name model x y w l nf {top 1} {bottom 0} {options {}}} {
    global geom
    load tx_drv_$name
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $top botc $bottom] $options]
    sky130::${model}_draw $params
    if {[string match *pfet* $model]} {set diff pdiff; set gap 0.32} else {set diff ndiff; set gap 0.275}

    box values -200um -200um 200um 200um
    select area $diff
    set bounds [select bbox]
    select clear
    set shift [magic::i2u [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]
    set origin [expr {$y - $shift}]

    load tx_drv
    box values ${x}um ${origin}um ${x}um ${origin}um
    getcell tx_drv_$name child 0 0
    set pitch [expr {$l + 0.29}]
    if {$l < 0.26 && $nf > 1} {set pitch 0.48}
    set geom($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch $pitch gap $gap half [expr {max($l - 0.04, 0.29) / 2.0}]]
}

proc resistor {name model x y l} {
    load tx_drv_$name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [list l $l guard 0]]
    load tx_drv
    box values ${x}um ${y}um ${x}um ${y}um
    getcell tx_drv_$name child 0 0
}

proc g {name key} {
    global geom
    return [dict get $geom($name) $key]
}

# strip, gate and gate contact positions
proc sx {name k} {
    expr {[g $name x] + ($k - [g $name nf] / 2.0) * [g $name pitch]}
}

proc gx {name k} {
    expr {[g $name x] + ($k + 0.5 - [g $name nf] / 2.0) * [g $name pitch]}
}

proc gy {name {side top}} {
    set offset [expr {[g $name w] / 2.0 + [g $name gap]}]
    if {$side eq "top"} {
        return [expr {[g $name y] + $offset}]
    }
    return [expr {[g $name y] - $offset}]
}

# m2 strap with a via on each strip
proc strap {name y strips {width 0.3} {left {}} {right {}}} {
    set xs {}
    foreach k $strips {
        lappend xs [sx $name $k]
        via1 [sx $name $k] $y
    }
    if {$left eq {}} {set left [tcl::mathfunc::min {*}$xs]}
    if {$right eq {}} {set right [tcl::mathfunc::max {*}$xs]}
    hwire m2 $y $left $right $width
}

# m1 bar over gate contacts
proc bar {name k1 k2 {side top}} {
    set y [gy $name $side]
    set x1 [expr {[gx $name $k1] - [g $name half]}]
    set x2 [expr {[gx $name $k2] + [g $name half]}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# gate contact to an m2 line
proc stub {name k y {side top}} {
    set x [gx $name $k]
    vwire m1 $x [gy $name $side] $y 0.26
    via1 $x $y
}

# strip tied to a gate contact
proc tie {name k k2 {side top}} {
    set x [sx $name $k]
    set xg [gx $name $k2]
    set y [gy $name $side]
    set h [g $name half]
    rect m1 [expr {min($x - 0.115, $xg - $h)}] [expr {$y - 0.115}] \
        [expr {max($x + 0.115, $xg + $h)}] [expr {$y + 0.115}]
    extend $name $k $y
}

# strip extended to y
proc extend {name k y} {
    set x [sx $name $k]
    set yc [g $name y]
    set h [expr {[g $name w] / 2.0}]
    if {$y > $yc} {
        rect m1 [expr {$x - 0.115}] [expr {$yc - $h}] [expr {$x + 0.115}] $y
    } else {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yc + $h}]
    }
}

load tx_drv
box values 0 0 0 0

# floorplan
set xs 56.0
set ys 47.0

# current source, 40:1 with the replica unit in the centre
# A xmsa, B xmsb, R xmrs, D dummy unit on vdd
# units share their drain strip, so odd strips are vdd
set pattern(src1) {B A B A B B B B A B D B A B B B B A B B B}
set pattern(src2) {B B B A B B B B A B R B A B B B B A B A B}
set pattern(src3) {B A B A B B B B A B R B A B B B B A B B B}
set pattern(src4) {B B B A B B B B A B D B A B B B B A B A B}
set srcrow(src1) [list $ys top]
set srcrow(src2) [list [expr {$ys + 5.5}] bottom]
set srcrow(src3) [list [expr {$ys + 10.2}] top]
set srcrow(src4) [list [expr {$ys + 15.7}] bottom]

# strap and gate line offsets
set strapy(vdd) -1.1
set strapy(nsa) -0.45
set strapy(nsb) 0.1
set strapy(rsa) 0.65
set xleft 0.3
set xright [expr {$xs + 46.5}]
set gateline(src1,vbp) [expr {$ys + 2.5}]
set gateline(src1,vbx) [expr {$ys + 3.0}]
set gateline(src3,vbp) [expr {$ys + 12.7}]
set gateline(src3,vbx) [expr {$ys + 13.2}]

foreach row {src1 src2 src3 src4} {
    lassign $srcrow($row) y side
    if {$side eq "top"} {
        device $row sky130_fd_pr__pfet_01v8_lvt $xs $y 3.5 1.75 44 1 0
        set lines $row
    } else {
        device $row sky130_fd_pr__pfet_01v8_lvt $xs $y 3.5 1.75 44 0 1
        set lines src[expr {[string index $row 3] - 1}]
    }
    set drains(vdd) {0 44}
    set drains(nsa) {}
    set drains(nsb) {}
    set drains(rsa) {}
    for {set k 1} {$k < 44} {incr k 2} {lappend drains(vdd) $k}

    # end dummies
    bar $row 0 0 $side
    tie $row 0 0 $side
    bar $row 43 43 $side
    tie $row 44 43 $side

    for {set u 0} {$u < 21} {incr u} {
        set unit [lindex $pattern($row) $u]
        set f [expr {2 * $u + 1}]
        bar $row $f [expr {$f + 1}] $side
        if {$side eq "top"} {set k $f} else {set k [expr {$f + 1}]}
        switch $unit {
            A {lappend drains(nsa) [expr {$f + 1}]; stub $row $k $gateline($lines,vbp) $side}
            R {lappend drains(rsa) [expr {$f + 1}]; stub $row $k $gateline($lines,vbp) $side}
            B {lappend drains(nsb) [expr {$f + 1}]; stub $row $k $gateline($lines,vbx) $side}
            D {lappend drains(vdd) [expr {$f + 1}]; extend $row [expr {$f + 1}] [gy $row $side]}
        }
    }

    # vdd 0.5 mA and nsb 0.375 mA a row: met2 DCCURRENTDENSITY AVERAGE at Tj 90 C is
    # 2.8 mA/um, so 0.6 um and 0.4 um
    strap $row [expr {$y + $strapy(vdd)}] $drains(vdd) 0.6 $xleft $xright
    strap $row [expr {$y + $strapy(nsa)}] $drains(nsa) 0.3 $xleft
    strap $row [expr {$y + $strapy(nsb)}] $drains(nsb) 0.4 $xleft
    if {$drains(rsa) ne {}} {
        strap $row [expr {$y + $strapy(rsa)}] $drains(rsa) 0.3 $xleft
    }
}
foreach lines {src1 src3} {
    hwire m2 $gateline($lines,vbp) $xleft [expr {$xs + 44.0}]
    hwire m2 $gateline($lines,vbx) $xleft [expr {$xs + 44.0}]
}

# cascodes, replica island in the centre
# units share their source strip; the island's end dummies sit on rtop
set pattern(cas1) {B B A B B B A B B B B B A B B B A B B A}
set pattern(cas2) {A B B A B B B A B B B B B A B B B A B B}
set xisland [expr {$xs - 15.43}]
set yc1 [expr {$ys + 20.05}]
set yc2 [expr {$yc1 + 6.0}]
set casy(top) -1.4
set casy(nsa) -0.75
set casy(nsb) -0.2
set casy(rsa) 0.35
set casy(rtop) 0.9
set gateline(cas,vcp) [expr {$yc1 + 2.75}]
set gateline(cas,vcx) [expr {$yc1 + 3.25}]

foreach row {1 2} {
    set y [set yc$row]
    if {$row == 1} {set side top; set top 1; set bottom 0} else {set side bottom; set top 0; set bottom 1}
    foreach part {left right} offset {-16.01 16.01} {
        set name cas${row}_$part
        device $name sky130_fd_pr__pfet_01v8_lvt [expr {$xisland + $offset}] $y 4 0.35 42 $top $bottom
        set strips(top) {0 42}
        set strips(nsa) {}
        set strips(nsb) {}
        for {set k 1} {$k < 42} {incr k 2} {lappend strips(top) $k}
        bar $name 0 0 $side
        tie $name 0 0 $side
        bar $name 41 41 $side
        tie $name 42 41 $side
        for {set u 0} {$u < 20} {incr u} {
            set unit [lindex $pattern(cas$row) [expr {$part eq "left" ? $u : 19 - $u}]]
            set f [expr {2 * $u + 1}]
            bar $name $f [expr {$f + 1}] $side
            if {$side eq "top"} {set k $f} else {set k [expr {$f + 1}]}
            if {$unit eq "A"} {
                lappend strips(nsa) [expr {$f + 1}]
                stub $name $k $gateline(cas,vcp) $side
            } else {
                lappend strips(nsb) [expr {$f + 1}]
                stub $name $k $gateline(cas,vcx) $side
            }
        }
        # top up to 1 mA a row: 0.6 um of met2 at 2.8 mA/um
        strap $name [expr {$y + $casy(top)}] $strips(top) 0.6 $xleft
        strap $name [expr {$y + $casy(nsa)}] $strips(nsa) 0.3 $xleft
        strap $name [expr {$y + $casy(nsb)}] $strips(nsb) 0.4 $xleft
    }

    set name cas${row}_island
    device $name sky130_fd_pr__pfet_01v8_lvt $xisland $y 4 0.35 4 $top $bottom
    bar $name 0 0 $side
    tie $name 0 0 $side
    bar $name 3 3 $side
    tie $name 4 3 $side
    bar $name 1 2 $side
    if {$side eq "top"} {set k 1} else {set k 2}
    stub $name $k $gateline(cas,vcp) $side
    strap $name [expr {$y + $casy(rsa)}] {2} 0.3 $xleft
    strap $name [expr {$y + $casy(rtop)}] {0 1 3 4} 0.3 $xleft
}
hwire m2 $gateline(cas,vcx) $xleft [expr {$xisland + 30.0}]

# pmos bias and gate switches
# lower row gates up, upper row gates down into one channel
set yr1 $yc1
set yr2 [expr {$yc1 + 5.0}]
set midline(vcp) $gateline(cas,vcp)
set midline(vbp) [expr {$yc1 + 3.25}]
set midline(lo) [expr {$yc1 + 3.75}]
set midline(lob) [expr {$yc1 + 4.25}]

device xmrm sky130_fd_pr__pfet_01v8_lvt 73.5 $yr1 3.5 1.75 1
device xmrc sky130_fd_pr__pfet_01v8_lvt 77.0 $yr1 4 0.35 2
bar xmrm 0 0
stub xmrm 0 $midline(vbp)
bar xmrc 0 1
stub xmrc 0 $midline(vcp)
strap xmrm [expr {$yr1 + 1.2}] {0}
strap xmrc [expr {$yr1 + 1.2}] {0 2} 0.3 [sx xmrm 0]
strap xmrm [expr {$yr1 - 1.1}] {1} 0.6 {} $xright
strap xmrc [expr {$yr1 - 0.4}] {1} 0.3 {} 79.4
riser 79.4 [list [expr {$yr1 - 0.4}] $midline(vbp)] 0.4

set upper {
    xmgp sky130_fd_pr__pfet_01v8_lvt 74.0 4 0.35 lo {vgx vg vgx}
    xmhp sky130_fd_pr__pfet_01v8_lvt 76.5 4 0.35 lob {vgl vg}
    xmnb sky130_fd_pr__pfet_01v8_lvt 80.0 0.6 1.75 vbp {vcn vdd}
    xmyp sky130_fd_pr__pfet_01v8 82.5 1 0.15 lo {vbx vbp}
    xmyu sky130_fd_pr__pfet_01v8 84.0 1 0.15 lob {vbx vdd}
    xmxp sky130_fd_pr__pfet_01v8 85.5 1 0.15 lo {vcx vcp}
    xmxu sky130_fd_pr__pfet_01v8 87.0 1 0.15 lob {vcx vdd}
    xmli sky130_fd_pr__pfet_01v8 88.5 1 0.15 lo {lob vdd}
}
set topline(vgx) [expr {$yc1 + 10.4}]
set topline(vg) [expr {$yc1 + 10.9}]
set topline(vgl) [expr {$yc1 + 11.4}]
set topline(vcn) [expr {$yc1 + 11.9}]
set topline(vbx) [expr {$yc1 + 12.4}]
set topline(vbp) [expr {$yc1 + 12.9}]
set topline(vcx) [expr {$yc1 + 13.4}]
set topline(vcp) [expr {$yc1 + 13.9}]
set topline(lob) [expr {$yc1 + 14.4}]
set topline(vdd) [expr {$yc1 + 15.1}]
foreach {name model x w l gate nets} $upper {
    set nf [expr {[llength $nets] - 1}]
    device $name $model $x [expr {$yr2 + $w / 2.0}] $w $l $nf 0 1
    bar $name 0 [expr {$nf - 1}] bottom
    stub $name 0 $midline($gate) bottom
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        extend $name $k $topline($net)
        via1 [sx $name $k] $topline($net)
    }
}
foreach net {vgx vg vgl vcn vbx vbp vcx vcp} {
    hwire m2 $topline($net) 73.5 $xright
}
hwire m2 $topline(lob) 73.0 $xright
hwire m2 $topline(vdd) 73.5 $xright 0.6
foreach net {lo lob vbp} {
    hwire m2 $midline($net) 72.5 $xright
}
hwire m2 $midline(vcp) $xleft 78.0

# bridge switches mirrored about the bridge axis
# xmup | xmun over xmdp | xmdn
# short gates take their contacts on alternate sides, so each half has a bar on both
# sides, joined beyond its end strip
set xbridge 15.0
set yup 33.0
set ydn 21.0
set line(a) 27.25
set line(ab) 26.75
device bridge_up sky130_fd_pr__nfet_01v8 $xbridge $yup 10 0.15 12 1 0
device bridge_dn sky130_fd_pr__nfet_01v8 $xbridge $ydn 10 0.15 12 1 0

proc bridge_gates {name left right} {
    set xl [expr {[sx $name 0] - 0.45}]
    set xr [expr {[sx $name 12] + 0.45}]
    set yt [gy $name top]
    set yb [gy $name bottom]
    rect m1 $xl [expr {$yt - 0.115}] [expr {[gx $name 5] + 0.145}] [expr {$yt + 0.115}]
    rect m1 $xl [expr {$yb - 0.115}] [expr {[gx $name 4] + 0.145}] [expr {$yb + 0.115}]
    rect m1 [expr {[gx $name 7] - 0.145}] [expr {$yt - 0.115}] $xr [expr {$yt + 0.115}]
    rect m1 [expr {[gx $name 6] - 0.145}] [expr {$yb - 0.115}] $xr [expr {$yb + 0.115}]
    vwire m1 $xl $yb $yt 0.26
    vwire m1 $xr $yb $yt 0.26
}
bridge_gates bridge_up a ab
bridge_gates bridge_dn ab a
stub bridge_up 0 $line(a) bottom
stub bridge_up 10 $line(ab) bottom
stub bridge_dn 5 $line(ab) top
stub bridge_dn 7 $line(a) top
foreach net {a ab} {
    hwire m2 $line($net) [expr {$xbridge - 4.2}] [expr {$xbridge + 4.2}]
}

# six via1 a strip: 0.67 mA against 0.29 mA a via
proc bridge_strap {name y1 y2 strips x1 x2} {
    rect m2 $x1 $y1 $x2 $y2
    foreach k $strips {
        for {set y [expr {$y1 + 0.4}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.5}]} {
            via1 [sx $name $k] $y
        }
    }
}

# via2 array
proc via2_array {x y columns rows} {
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            via2 [expr {$x + 0.5 * ($i - ($columns - 1) / 2.0)}] [expr {$y + 0.5 * ($j - ($rows - 1) / 2.0)}]
        }
    }
}

# top, bot, outp and outn at 2 mA: DCCURRENTDENSITY AVERAGE at Tj 90 C is 2.8 mA/um in met2
# and 6.8 mA/um in met3, so 3.4 um met2 straps (9.5 mA) and 1.6 um met3 joins (10.9 mA)
set xtop 0.8
set xbot 20.5
bridge_strap bridge_up [expr {$yup + 0.8}] [expr {$yup + 4.2}] {0 2 4 6 8 10 12} $xleft [expr {[sx bridge_up 12] + 0.2}]
bridge_strap bridge_up [expr {$yup - 4.2}] [expr {$yup - 0.8}] {1 3 5} [expr {[sx bridge_up 1] - 0.2}] [expr {[sx bridge_up 5] + 0.2}]
bridge_strap bridge_up [expr {$yup - 4.2}] [expr {$yup - 0.8}] {7 9 11} [expr {[sx bridge_up 7] - 0.2}] [expr {[sx bridge_up 11] + 0.2}]
bridge_strap bridge_dn [expr {$ydn + 0.8}] [expr {$ydn + 4.2}] {1 3 5} [expr {[sx bridge_dn 1] - 0.2}] [expr {[sx bridge_dn 5] + 0.2}]
bridge_strap bridge_dn [expr {$ydn + 0.8}] [expr {$ydn + 4.2}] {7 9 11} [expr {[sx bridge_dn 7] - 0.2}] [expr {[sx bridge_dn 11] + 0.2}]
bridge_strap bridge_dn [expr {$ydn - 4.2}] [expr {$ydn - 0.8}] {0 2 4 6 8 10 12} [expr {[sx bridge_dn 0] - 0.2}] [expr {$xbot + 0.5}]
foreach name {outp outn} first {1 7} {
    set x [expr {([sx bridge_up $first] + [sx bridge_up [expr {$first + 4}]]) / 2.0}]
    set xout($name) $x
    vwire m3 $x [expr {$ydn + 0.8}] [expr {$yup - 0.8}] 1.6
    via2_array $x [expr {$yup - 2.5}] 3 4
    via2_array $x [expr {$ydn + 2.5}] 3 4
}
via2_array $xbot [expr {$ydn - 2.5}] 2 4
via2_array $xtop [expr {$yup + 2.5}] 2 4

# bottom device and replica, replica units in the centre
# one row of xmbb over two rows of xmba, sources on m1 rails between them
# xmrbb beside a held-off finger (xmrbz), xmrba beside one xmrbc finger, two xmrbc fingers
set yb1 37.4
set ya2 32.25
set ya1 28.86
set line(vgx) [expr {$yb1 + 4.05}]
set line(vssg) [expr {$yb1 + 4.55}]
set line(vg) 30.8
set line(vgl) 30.3
set xrbot 44.0

device xmbb_row sky130_fd_pr__nfet_01v8_lvt 42.2 $yb1 6.4 0.6 44 1 0
bar xmbb_row 0 0
tie xmbb_row 0 0
bar xmbb_row 43 43
tie xmbb_row 44 43
set sources {}
set dlist {}
for {set k 1} {$k < 44} {incr k 2} {lappend sources $k}
for {set u 0} {$u < 21} {incr u} {
    set f [expr {2 * $u + 1}]
    if {$u == 10} {
        bar xmbb_row $f $f
        stub xmbb_row $f $line(vgx)
        bar xmbb_row [expr {$f + 1}] [expr {$f + 1}]
        stub xmbb_row [expr {$f + 1}] $line(vssg)
        continue
    }
    lappend dlist [expr {$f + 1}]
    bar xmbb_row $f [expr {$f + 1}]
    stub xmbb_row $f $line(vgx)
}
foreach k [concat 0 44 $sources] {
    extend xmbb_row $k 33.6
}
tap_band psd psc 22.2 33.3 70.9 33.9
bridge_strap xmbb_row [expr {$yb1 - 3.0}] [expr {$yb1 + 0.4}] $dlist [expr {$xbot - 0.5}] [expr {[sx xmbb_row 42] + 0.2}]
via2_array $xbot [expr {$yb1 - 1.3}] 2 4
strap xmbb_row [expr {$yb1 + 1.5}] {22} 0.3 {} $xrbot
hwire m2 $line(vgx) [sx xmbb_row 0] 74.6
hwire m2 $line(vssg) [sx xmbb_row 0] [sx xmbb_row 44]
extend xmbb_row 44 $line(vssg)
via1 [sx xmbb_row 44] $line(vssg)

foreach {name y side rail} [list xmba_lower $ya1 top 27.2 xmba_upper $ya2 bottom 33.6] {
    if {$side eq "top"} {
        device $name sky130_fd_pr__nfet_01v8_lvt 46.5 $y 1.5 1.7 24 1 0
        set sign 1
    } else {
        device $name sky130_fd_pr__nfet_01v8_lvt 46.5 $y 1.5 1.7 24 0 1
        set sign -1
    }
    bar $name 0 0 $side
    tie $name 0 0 $side
    bar $name 23 23 $side
    tie $name 24 23 $side
    set dlist {}
    for {set u 0} {$u < 11} {incr u} {
        set f [expr {2 * $u + 1}]
        if {$side eq "top"} {set k $f} else {set k [expr {$f + 1}]}
        if {$u == 5} {
            if {$side eq "top"} {
                bar $name $f $f $side
                stub $name $f $line(vg) $side
                bar $name [expr {$f + 1}] [expr {$f + 1}] $side
                stub $name [expr {$f + 1}] $line(vgl) $side
            } else {
                bar $name $f [expr {$f + 1}] $side
                stub $name $k $line(vgl) $side
            }
            continue
        }
        lappend dlist [expr {$f + 1}]
        bar $name $f [expr {$f + 1}] $side
        stub $name $k $line(vg) $side
    }
    for {set k 1} {$k < 24} {incr k 2} {extend $name $k $rail}
    extend $name 0 $rail
    extend $name 24 $rail
    strap $name [expr {$y + 0.35 * $sign}] $dlist 0.3 [expr {$xbot - 0.5}]
    via2 $xbot [expr {$y + 0.35 * $sign}]
    strap $name [expr {$y - 0.35 * $sign}] {12} 0.3 $xrbot
}
tap_band psd psc 22.2 26.9 70.9 27.5
hwire m2 $line(vg) [sx xmba_lower 0] 75.4
hwire m2 $line(vgl) [sx xmba_lower 0] 76.2
vwire m3 $xbot [expr {$ydn - 4.0}] [expr {$yb1 + 0.2}] 1.0

# replica load, halves side by side
# xrrh on the left, xrl4 to xrl1 in a serpentine
# channel lines cross the end contacts and take a via on their own net
resistor xrrh sky130_fd_pr__res_high_po_1p41 23.5 16.0 7.56
resistor xrl4 sky130_fd_pr__res_high_po_2p85 27.1 13.755 3.13
resistor xrl3 sky130_fd_pr__res_high_po_2p85 31.35 13.755 3.13
resistor xrl2 sky130_fd_pr__res_high_po_2p85 35.6 13.755 3.13
resistor xrl1 sky130_fd_pr__res_high_po_2p85 39.85 13.755 3.13
rect m1 23.5 10.17 27.1 11.0
rect m1 27.1 16.3 31.35 17.34
rect m1 31.35 10.17 35.6 11.0
rect m1 35.6 16.3 39.85 17.34
resistor xrc sky130_fd_pr__res_high_po_0p35 43.0 13.32 17.45

# switch row
set yn1 19.5
set line(lob) 22.35
set line(lo) 22.85
set line(vdd) 23.35
set line(vbp2) 23.85
set chan(vss) 8.6
set chan(rbot) 9.1
set chan(vbp) 9.6
set chan(vcp) 10.1
set chan(rlo) 10.6
set chan(mid) 11.1
set chan(sense) 11.6
set chan(rtop) 12.1
set chan(lob) 12.6
set chan(vbx) 13.1
set chan(vcx) 13.6
set chan(vgx) 14.1
set chan(vg) 14.6
set chan(vgl) 15.1
set chan(tap1) 16.1
set chan(rhi) 19.8

set switches {
    xmru sky130_fd_pr__nfet_01v8 1.5 vdd {rtop rhi}
    xmtf sky130_fd_pr__nfet_01v8 1 lob {sense mid}
    xmtl sky130_fd_pr__nfet_01v8 1 lo {sense tap1}
    xmrd sky130_fd_pr__nfet_01v8 1.6 vdd {rlo rbot}
    xmre1 sky130_fd_pr__nfet_01v8 1.6 lo {rlo rbot}
    xmre2 sky130_fd_pr__nfet_01v8 1.6 lo {rlo rbot}
    xmre3 sky130_fd_pr__nfet_01v8 1.6 lo {rlo rbot}
    xmln sky130_fd_pr__nfet_01v8 0.5 lo {lob vss}
    xmyn sky130_fd_pr__nfet_01v8_lvt 4 lob {vbx vbp}
    xmxn sky130_fd_pr__nfet_01v8 1 lob {vcx vcp}
    xmgn sky130_fd_pr__nfet_01v8_lvt 4 lob {vgx vg}
    xmgd sky130_fd_pr__nfet_01v8 1 lo {vgx vss}
    xmhn sky130_fd_pr__nfet_01v8_lvt 2 lo {vgl vg}
    xmhd sky130_fd_pr__nfet_01v8 1 lob {vgl vss}
}
set x 45.3
foreach {name model w gate nets} $switches {
    device $name $model $x $yn1 $w 0.15 1
    bar $name 0 0
    stub $name 0 $line($gate)
    foreach k {0 1} net $nets {
        extend $name $k $chan($net)
        via1 [sx $name $k] $chan($net)
    }
    set x [expr {$x + 1.6}]
}

# channel lines
set xvss 44.0
hwire m2 $line(lob) [sx xmtf 0] 73.0
hwire m2 $line(lo) [sx xmtl 0] 72.2
hwire m2 $line(vdd) 45.3 71.4
hwire m2 $line(vbp2) 42.0 43.0
via1 43.0 $line(vbp2)
riser 42.0 [list $chan(vbp) $line(vbp2)] 0.4
hwire m2 $chan(vss) $xvss [sx xmhd 1]
hwire m2 $chan(rbot) $xrbot [sx xmre3 1]
hwire m2 $chan(vbp) 6.6 [sx xmyn 1]
hwire m2 $chan(vcp) 8.2 [sx xmxn 1]
hwire m2 $chan(rlo) 40.6 [sx xmre3 0]
via1 40.6 $chan(rlo)
hwire m2 $chan(mid) 23.5 [sx xmtf 1]
via1 23.5 $chan(mid)
hwire m2 $chan(sense) [sx xmtf 0] 77.0
hwire m2 $chan(rtop) 5.8 [sx xmru 0]
hwire m2 $chan(lob) [sx xmln 0] 73.0
hwire m2 $chan(vbx) 7.4 [sx xmyn 0]
hwire m2 $chan(vcx) 9.0 [sx xmxn 0]
hwire m2 $chan(vgx) [sx xmgn 0] 74.6
hwire m2 $chan(vg) [sx xmgn 1] 75.4
hwire m2 $chan(vgl) [sx xmhn 0] 76.2
hwire m2 $chan(tap1) 39.85 [sx xmtl 1]
via1 39.85 $chan(tap1)
hwire m2 $chan(rhi) 23.5 [sx xmru 1]
via1 23.5 $chan(rhi)

# vss spine
vwire m1 $xvss 0.5 27.2 0.26
via1 $xvss $chan(vss)

# bias row
set yn2 5.0
set line(ibias) 7.35
device xmk0 sky130_fd_pr__nfet_01v8_lvt 47.0 $yn2 4 0.5 4
device xmb0 sky130_fd_pr__nfet_01v8 54.0 $yn2 2 2 4
device xmk1 sky130_fd_pr__nfet_01v8_lvt 61.5 $yn2 4 0.5 5
device xmb1 sky130_fd_pr__nfet_01v8 70.2 $yn2 2 2 5
foreach name {xmk0 xmb0 xmk1 xmb1} {
    bar $name 0 [expr {[g $name nf] - 1}]
    stub $name 0 $line(ibias)
}
tie xmk0 0 0
strap xmk0 [expr {$yn2 - 0.45}] {0 2 4}
strap xmk0 [expr {$yn2 + 0.45}] {1 3} 0.3 {} [sx xmb0 3]
strap xmb0 [expr {$yn2 + 0.45}] {1 3}
strap xmk1 3.6 {0 2 4} 0.3 43.0
via1 43.0 3.6
riser 43.0 [list 3.6 $chan(vcp)] 0.4
strap xmk1 [expr {$yn2 + 0.45}] {1 3 5} 0.3 {} [sx xmb1 4]
strap xmb1 [expr {$yn2 + 0.45}] {0 2 4}
foreach k {0 2 4} {extend xmb0 $k 0.5}
foreach k {1 3 5} {extend xmb1 $k 0.5}
hwire m2 $line(ibias) [gx xmk0 0] 77.8

# folding cascodes, sinks and pmos pair
set ym 8.5
set line(vcn) 10.35
set xfp 79.0
set xfm 79.8
device xmkm sky130_fd_pr__nfet_01v8_lvt 80.6 $ym 2 0.5 1
device xmkp sky130_fd_pr__nfet_01v8_lvt 82.6 $ym 2 0.5 1
device xmnd sky130_fd_pr__nfet_01v8_lvt 88.0 $ym 0.8 8 1
foreach name {xmkm xmkp xmnd} {
    bar $name 0 0
    stub $name 0 $line(vcn)
}
tie xmnd 0 0
extend xmnd 1 0.5
hwire m2 $line(vcn) 73.8 [gx xmnd 0]
strap xmkm [expr {$ym - 0.5}] {0} 0.3 75.4
strap xmkm $ym {1} 0.3 $xfm
strap xmkp [expr {$ym + 0.5}] {1} 0.3 $xfp
strap xmkp [expr {$ym - 0.5}] {0} 0.3 {} 103.4

# folding sinks, facing rows
set yk1 14.61
set yk2 20.0
set line(ibias2) 17.3
foreach {name y side order band} [list sink_lower $yk1 top {fp fm} 12.04 sink_upper $yk2 bottom {fm fp} 22.57] {
    if {$side eq "top"} {
        device $name sky130_fd_pr__nfet_01v8 90.25 $y 4 4 6 1 0
    } else {
        device $name sky130_fd_pr__nfet_01v8 90.25 $y 4 4 6 0 1
    }
    bar $name 0 0 $side
    tie $name 0 0 $side
    bar $name 5 5 $side
    tie $name 6 5 $side
    bar $name 1 4 $side
    stub $name 2 $line(ibias2) $side
    foreach k {0 1 3 5 6} {extend $name $k $band}
    foreach net $order k {2 4} {
        if {$net eq "fp"} {
            strap $name [expr {$y + 0.5}] [list $k] 0.3 $xfp
        } else {
            strap $name [expr {$y - 0.5}] [list $k] 0.3 $xfm
        }
    }
}
tap_band psd psc 77.3 11.74 103.2 12.34
tap_band psd psc 77.3 22.27 103.2 22.87
vwire m1 [sx sink_lower 6] 0.5 22.57 0.23
riser 77.8 [list $line(ibias) $line(ibias2)] 0.4
hwire m2 $line(ibias2) 77.8 [gx sink_upper 2]

# amplifier pair, common centroid ABBA between end dummies
set ypair 31.6
set line(sense) [expr {$ypair + 8.35}]
set line(vcmref) [expr {$ypair + 8.85}]
device pair sky130_fd_pr__pfet_01v8_lvt 90.5 $ypair 15 2 10
bar pair 0 0
tie pair 0 0
bar pair 9 9
tie pair 10 9
foreach u {0 1 2 3} net {fp fm fm fp} {
    set f [expr {2 * $u + 1}]
    bar pair $f [expr {$f + 1}]
    if {$net eq "fp"} {
        stub pair $f $line(sense)
        strap pair $ypair [list [expr {$f + 1}]] 0.4 $xfp
    } else {
        stub pair $f $line(vcmref)
        strap pair [expr {$ypair + 1.0}] [list [expr {$f + 1}]] 0.4 $xfm
    }
}
strap pair [expr {$ypair - 3.0}] {0 1 3 5 7 9 10} 0.6 78.4 102.6
via1 78.4 [expr {$ypair - 3.0}]
via1 102.6 [expr {$ypair - 3.0}]
hwire m2 $line(sense) 77.0 [gx pair 7]
hwire m2 $line(vcmref) [gx pair 3] 102.0
riser 77.0 [list $chan(sense) $line(sense)] 0.4
riser $xfp [list [expr {$ym + 0.5}] [expr {$yk1 + 0.5}] [expr {$yk2 + 0.5}] $ypair] 0.4
riser $xfm [list $ym [expr {$yk1 - 0.5}] [expr {$yk2 - 0.5}] [expr {$ypair + 1.0}]] 0.4
rect nwell 77.95 23.4 103.05 40.0
tap_band nsd nsc 78.2 23.9 78.61 39.5
tap_band nsd nsc 102.39 23.9 102.8 39.5

# amplifier tail and loads
device xmat sky130_fd_pr__pfet_01v8_lvt 84.0 [expr {$yr1 + 0.2}] 4.4 1.75 1
bar xmat 0 0
stub xmat 0 $midline(vbp)
strap xmat [expr {$yr1 - 1.1}] {1}
strap xmat [expr {$yr1 + 0.9}] {0}
set xtail [sx xmat 0]
riser $xtail [list [expr {$ypair - 3.0}] [expr {$yr1 + 0.9}]] 0.4
device loads sky130_fd_pr__pfet_01v8_lvt 95.0 [expr {$yr1 + 0.5}] 5 5 2
bar loads 0 1
tie loads 0 0
strap loads [expr {$yr1 - 1.1}] {1}
strap loads [expr {$yr1 + 0.9}] {0} 0.3 {} 103.4
strap loads [expr {$yr1 + 1.7}] {2} 0.3 75.4

# risers between nmos and pmos lines
riser 71.4 [list $line(vdd) [expr {$ys - 1.1}]] 0.4
riser 72.2 [list $line(lo) $midline(lo)] 0.4
riser 73.0 [list $chan(lob) $line(lob) $midline(lob) $topline(lob)] 0.4
riser 73.8 [list $line(vcn) $topline(vcn)] 0.4
riser 74.6 [list $chan(vgx) $line(vgx) $topline(vgx)] 0.4
riser 75.4 [list [expr {$ym - 0.5}] $chan(vg) $line(vg) [expr {$yr1 + 1.7}] $topline(vg)] 0.4
riser 76.2 [list $chan(vgl) $line(vgl) $topline(vgl)] 0.4
riser 103.4 [list [expr {$ym - 0.5}] [expr {$yr1 + 0.9}]] 0.4
riser $xrbot [list $chan(rbot) [expr {$ya1 - 0.35}] [expr {$ya2 + 0.35}] [expr {$yb1 + 1.5}]] 0.4
foreach {net x} {rtop 5.8 vbp 6.6 vbx 7.4 vcp 8.2 vcx 9.0} {
    set riserx($net) $x
}

# left risers
# nsa and nsb take two via2 at each cascode strap, 0.75 mA
proc twin {x y} {
    via2 [expr {$x - 0.25}] $y
    via2 [expr {$x + 0.25}] $y
}
set xrise(nsa) 2.5
set xrise(nsb) 3.8
set xrise(rsa) 4.9
set ysrc {}
foreach row {src1 src2 src3 src4} {lappend ysrc [lindex $srcrow($row) 0]}
foreach net {nsa nsb} {
    set ys_net {}
    foreach y $ysrc {
        lappend ys_net [expr {$y + $strapy($net)}]
        via2 $xrise($net) [expr {$y + $strapy($net)}]
    }
    foreach y [list $yc1 $yc2] {
        lappend ys_net [expr {$y + $casy($net)}]
        twin $xrise($net) [expr {$y + $casy($net)}]
    }
    vwire m3 $xrise($net) [tcl::mathfunc::min {*}$ys_net] [tcl::mathfunc::max {*}$ys_net] 0.4
}
riser $xrise(rsa) [list [expr {[lindex $srcrow(src2) 0] + $strapy(rsa)}] \
    [expr {[lindex $srcrow(src3) 0] + $strapy(rsa)}] [expr {$yc1 + $casy(rsa)}] [expr {$yc2 + $casy(rsa)}]] 0.4
riser $riserx(rtop) [list $chan(rtop) [expr {$yc1 + $casy(rtop)}] [expr {$yc2 + $casy(rtop)}]] 0.4
riser $riserx(vbp) [list $chan(vbp) $gateline(src1,vbp) $gateline(src3,vbp)] 0.4
riser $riserx(vbx) [list $chan(vbx) $gateline(src1,vbx) $gateline(src3,vbx)] 0.4
riser $riserx(vcp) [list $chan(vcp) $gateline(cas,vcp)] 0.4
riser $riserx(vcx) [list $chan(vcx) $gateline(cas,vcx)] 0.4

# top: 2 mA in 1.2 um met3, 8.2 mA at 6.8 mA/um
vwire m3 $xtop [expr {$yup + 1.75}] [expr {$yc2 + $casy(top)}] 1.2
foreach y [list $yc1 $yc2] {
    foreach dx {-0.5 0 0.5} {via2 [expr {$xtop + $dx}] [expr {$y + $casy(top)}]}
}

# right risers
riser 90.5 [list $gateline(src3,vbp) $midline(vbp) $topline(vbp)] 0.4
riser 91.3 [list $gateline(src3,vbx) $topline(vbx)] 0.4
riser 77.7 [list $gateline(cas,vcp) $topline(vcp)] 0.4
hwire m2 $topline(vcx) 70.3 73.5
riser 70.3 [list $gateline(cas,vcx) $topline(vcx)] 0.4

# vdd: 2.1 mA in 1 um met3 (6.8 mA), two via2 a source row
set xvdd 101.7
set yvdd {}
foreach row {src1 src2 src3 src4} {lappend yvdd [expr {[lindex $srcrow($row) 0] + $strapy(vdd)}]}
lappend yvdd [expr {$yr1 - 1.1}] $topline(vdd)
foreach y $yvdd {twin $xvdd $y}
vwire m3 $xvdd [tcl::mathfunc::min {*}$yvdd] [tcl::mathfunc::max {*}$yvdd] 1.0

# vdd well and taps
# tap and li alone where strips cross
proc tap_li {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
rect nwell 10.0 43.7 102.3 77.3
tap_band nsd nsc 10.4 44.0 101.91 44.41
tap_band nsd nsc 101.5 44.0 101.91 77.01
tap_band nsd nsc 80.5 65.2 80.91 69.0
via1 80.705 [expr {$yr1 - 1.1}]
tap_li 10.4 75.5 71.8 75.91
tap_li 72.3 76.6 101.91 77.01
for {set k 0} {$k <= 44} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == 44} {extend src1 $k 44.2}
}
foreach y $yvdd {
    if {$y < 80} {via1 101.705 $y}
}

# substrate band
tap_band psd psc 0.0 0.2 103.4 0.8

# vss return of the bottom device
# band 33.6 takes up to 2 mA: 0.6 um of m1 and an m2 overlay carry 1.7 mA each, the 1 um
# met3 rail 6.8 mA, with six via1 and six via2 down to the rail
hwire m2 33.6 22.5 70.6 0.6
for {set x 23.0} {$x < 67.0} {set x [expr {$x + 1.0}]} {via1 $x 33.6}
hwire m3 33.6 67.9 70.6 0.6
foreach x {68.0 68.5 69.0 69.5 70.0 70.5} {
    via1 $x 33.6
    via2 $x 33.6
}
foreach y {0.5 27.2} {
    foreach x {69.6 70.1 70.6} {
        via1 $x $y
        via2 $x $y
    }
}
vwire m3 70.3 0.7 33.6 1.0

# compensation cap over the source array
load tx_drv_xcc
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 20 l 20}]
load tx_drv
box values 31.0um 54.5um 31.0um 54.5um
getcell tx_drv_xcc child 0 0
vwire m4 30.0 60.0 66.0 0.6
hwire m4 66.0 30.0 75.4 0.6
via3 75.4 66.0
vwire m3 30.0 33.6 46.0 0.4
via1 30.0 33.6
via2 30.0 33.6

# ports
label_port a m2 11.0 $line(a)
label_port ab m2 11.0 $line(ab)
label_port outp m3 $xout(outp) 27.0
label_port outn m3 $xout(outn) 27.0
label_port ibias m2 76.0 $line(ibias)
label_port vcmref m2 101.5 $line(vcmref)
label_port lo m2 70.0 $line(lo)
label_port vdd m3 $xvdd 60.0
label_port vss m3 70.3 15.0

select top cell
gds write tx_drv
quit -noprompt
