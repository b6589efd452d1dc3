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

# two via2 side by side, for the 0.5 to 1.5 mA lines
proc twin {x y} {
    via2 [expr {$x - 0.25}] $y
    via2 [expr {$x + 0.25}] $y
}

proc via2_array {x y columns rows} {
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            via2 [expr {$x + 0.5 * ($i - ($columns - 1) / 2.0)}] [expr {$y + 0.5 * ($j - ($rows - 1) / 2.0)}]
        }
    }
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
    if {$left ne {}} {lappend xs $left}
    if {$right ne {}} {lappend xs $right}
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $width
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

# end dummies of a row, tied to their outer strips
proc dummies {name side} {
    set nf [g $name nf]
    bar $name 0 0 $side
    tie $name 0 0 $side
    bar $name [expr {$nf - 1}] [expr {$nf - 1}] $side
    tie $name $nf [expr {$nf - 1}] $side
}

proc alternate {first last} {
    set strips {}
    for {set k $first} {$k <= $last} {incr k 2} {lappend strips $k}
    return $strips
}

# current source, 4 rows of 21 two-finger units sharing their drain strip, with the
# replica's units in the centre and a dummy unit on vdd opposite each
# A xmsa, B xmsb, R xmrs, D dummy, odd strips on vdd, every active gate on vbp
proc source_array {} {
    global src
    set pattern(1) {B A B A B B B B A B D B A B B B B A B B B}
    set pattern(2) {B B B A B B B B A B R B A B B B B A B A B}
    set pattern(3) {B A B A B B B B A B R B A B B B B A B B B}
    set pattern(4) {B B B A B B B B A B D B A B B B B A B A B}
    foreach row {1 2 3 4} {
        set y $src(y$row)
        if {$row % 2} {set side top; set top 1; set bottom 0} else {set side bottom; set top 0; set bottom 1}
        set name src$row
        device $name sky130_fd_pr__pfet_01v8_lvt $src(x) $y 3.5 1.75 44 $top $bottom
        dummies $name $side
        set drains(vdd) [concat 0 44 [alternate 1 43]]
        foreach net {A B R} {set drains($net) {}}
        for {set u 0} {$u < 21} {incr u} {
            set unit [lindex $pattern($row) $u]
            set k [expr {2 * $u + 2}]
            if {$unit eq "D"} {
                bar $name [expr {$k - 1}] $k $side
                tie $name $k $k $side
                lappend drains(vdd) $k
            } else {
                lappend drains($unit) $k
            }
        }

        # one gate bar per stretch of active units, each stubbed to the vbp line
        set line $src(gate[expr {($row + 1) / 2}])
        set units [lsort -integer [concat $drains(A) $drains(B) $drains(R)]]
        set run {}
        foreach k $units {
            if {$run ne {} && $k != [lindex $run end] + 2} {
                source_gate_run $name $run $side $line
                set run {}
            }
            lappend run $k
        }
        source_gate_run $name $run $side $line

        # vdd 0.5 mA and nsb 0.375 mA a row: met2 DCCURRENTDENSITY AVERAGE at Tj 90 C is
        # 2.8 mA/um, so 0.6 um and 0.4 um
        strap $name [expr {$y - 1.1}] $drains(vdd) 0.6 [sx $name 0] $src(vddx)
        strap $name [expr {$y - 0.45}] $drains(A) 0.3 $src(nsax)
        strap $name [expr {$y + 0.1}] $drains(B) 0.4 $src(nsbx)
        if {$drains(R) ne {}} {
            strap $name [expr {$y + 0.65}] $drains(R) 0.3 $src(rsax)
        }
        lappend src(vddy) [expr {$y - 1.1}]
        lappend src(nsay) [expr {$y - 0.45}]
        lappend src(nsby) [expr {$y + 0.1}]
        if {$drains(R) ne {}} {lappend src(rsay) [expr {$y + 0.65}]}
    }
    foreach line [list $src(gate1) $src(gate2)] {
        hwire m2 $line [sx src1 1] [sx src1 43]
    }
}

# gates k-1 and k of each unit whose drain strip is k
proc source_gate_run {name run side line} {
    bar $name [expr {[lindex $run 0] - 1}] [lindex $run end] $side
    foreach k $run {
        if {$k == [lindex $run 0] || ($k / 2) % 4 == 0} {stub $name [expr {$k - 1}] $line $side}
    }
}

# cascodes, one 50 uA finger for every two source units: A, the replica's R and B side
# by side, drains on the even strips, every gate on vcp
proc cascodes {} {
    global cas src
    set y $cas(y)
    foreach {name nf x} [list casa 10 $cas(xa) casr 1 $cas(xr) casb 30 $cas(xb)] {
        device $name sky130_fd_pr__pfet_01v8_lvt $x $y 16 0.35 $nf 1 0
        bar $name 0 [expr {$nf - 1}]
        stub $name 0 $cas(vcp)
        stub $name [expr {$nf - 1}] $cas(vcp)
    }
    hwire m2 $cas(vcp) $cas(vcpx) [gx casb 29]

    # sources from the left risers, drains down to the bridge
    strap casa $cas(nsa) [alternate 1 9] 0.4 $src(nsax)
    strap casr $cas(rsa) {1} 0.3 $src(rsax)
    strap casb $cas(nsb) [alternate 1 29] 0.6 $src(nsbx)
    strap casa $cas(top) [alternate 0 10] 0.6
    strap casr $cas(rtop) {0} 0.3 {} $cas(rtopx)
    strap casb $cas(topb) [alternate 0 30] 0.6 $cas(topbx)

    twin $src(nsax) $cas(nsa)
    twin $src(nsbx) $cas(nsb)
    via2 $src(rsax) $cas(rsa)
    foreach net {nsa nsb} {
        set ys [concat $src(${net}y) $cas($net)]
        foreach y $src(${net}y) {twin $src(${net}x) $y}
        vwire m3 $src(${net}x) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 1.0
    }
    riser $src(rsax) [concat $src(rsay) $cas(rsa)] 0.5
}

# bridge switches mirrored about the bridge axis: xmup | xmun over xmdp | xmdn
# short gates take their contacts on alternate sides, so each half has a bar on both
# sides, joined beyond its end strip
proc bridge_gates {name} {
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

# six via1 a strip: 0.67 mA against 0.29 mA a via
proc bridge_strap {name y1 y2 strips x1 x2} {
    rect m2 $x1 $y1 $x2 $y2
    foreach k $strips {
        for {set y [expr {$y1 + 0.4}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.5}]} {
            via1 [sx $name $k] $y
        }
    }
}

# top, bot, outp and outn at 2 mA: DCCURRENTDENSITY AVERAGE at Tj 90 C is 2.8 mA/um in met2
# and 6.8 mA/um in met3, so 3.4 um met2 straps (9.5 mA) and 1.6 um met3 joins (10.9 mA)
proc bridge {} {
    global br
    set x $br(x)
    set yu $br(up)
    set yd $br(dn)
    device bridge_up sky130_fd_pr__nfet_01v8 $x $yu 10 0.15 12 1 0
    device bridge_dn sky130_fd_pr__nfet_01v8 $x $yd 10 0.15 12 1 0
    # steering switches beside the upper half, sharing its top strap
    device xmst sky130_fd_pr__nfet_01v8 $br(stx) $yu 10 0.15 4 1 0
    device xmsd sky130_fd_pr__nfet_01v8 $br(sdx) $yu 10 0.15 1 1 0
    bridge_gates bridge_up
    bridge_gates bridge_dn
    stub bridge_up 0 $br(a) bottom
    stub bridge_up 10 $br(ab) bottom
    stub bridge_dn 5 $br(ab) top
    stub bridge_dn 7 $br(a) top
    foreach net {a ab} {
        hwire m2 $br($net) [expr {$x - 4.2}] [expr {$x + 4.2}]
    }

    bridge_strap bridge_up [expr {$yu + 0.8}] [expr {$yu + 4.2}] {0 2 4 6 8 10 12} [expr {[sx bridge_up 0] - 0.2}] [expr {[sx xmst 4] + 0.2}]
    bridge_strap bridge_up [expr {$yu - 4.2}] [expr {$yu - 0.8}] {1 3 5} [expr {[sx bridge_up 1] - 0.2}] [expr {[sx bridge_up 5] + 0.2}]
    bridge_strap bridge_up [expr {$yu - 4.2}] [expr {$yu - 0.8}] {7 9 11} [expr {[sx bridge_up 7] - 0.2}] [expr {[sx bridge_up 11] + 0.2}]
    bridge_strap bridge_dn [expr {$yd + 0.8}] [expr {$yd + 4.2}] {1 3 5} [expr {[sx bridge_dn 1] - 0.2}] [expr {[sx bridge_dn 5] + 0.2}]
    bridge_strap bridge_dn [expr {$yd + 0.8}] [expr {$yd + 4.2}] {7 9 11} [expr {[sx bridge_dn 7] - 0.2}] [expr {[sx bridge_dn 11] + 0.2}]
    bridge_strap bridge_dn [expr {$yd - 4.2}] [expr {$yd - 0.8}] {0 2 4 6 8 10 12} [expr {[sx bridge_dn 0] - 0.2}] $br(botr)
    foreach name {outp outn} first {1 7} {
        set xo [expr {([sx bridge_up $first] + [sx bridge_up [expr {$first + 4}]]) / 2.0}]
        set br($name) $xo
        vwire m3 $xo [expr {$yd + 0.8}] [expr {$yu - 0.8}] 1.6
        via2_array $xo [expr {$yu - 2.5}] 3 4
        via2_array $xo [expr {$yd + 2.5}] 3 4
    }

    # steering switch gates and topb strap
    bar xmst 1 3 top
    bar xmst 0 2 bottom
    set xl [expr {[sx xmst 0] - 0.45}]
    rect m1 $xl [expr {[gy xmst top] - 0.115}] [gx xmst 1] [expr {[gy xmst top] + 0.115}]
    rect m1 $xl [expr {[gy xmst bottom] - 0.115}] [gx xmst 0] [expr {[gy xmst bottom] + 0.115}]
    vwire m1 $xl [gy xmst bottom] [gy xmst top] 0.26
    stub xmst 3 $br(lob)
    bar xmsd 0 0
    stub xmsd 0 $br(lo)
    foreach k {0 2 4} {
        for {set y [expr {$yu + 1.2}]} {$y < $yu + 4.0} {set y [expr {$y + 0.5}]} {via1 [sx xmst $k] $y}
    }
    set ytb [expr {$yu - 2.5}]
    rect m2 [expr {[sx xmst 1] - 0.2}] [expr {$ytb - 1.5}] [expr {[sx xmsd 0] + 0.2}] [expr {$ytb + 1.5}]
    foreach k {1 3} {
        for {set y [expr {$ytb - 1.1}]} {$y < $ytb + 1.3} {set y [expr {$y + 0.5}]} {via1 [sx xmst $k] $y}
    }
    for {set y [expr {$ytb - 1.1}]} {$y < $ytb + 1.3} {set y [expr {$y + 0.5}]} {via1 [sx xmsd 0] $y}
    set br(topb) $ytb

    # xmsd's source straight down to the substrate band
    extend xmsd 1 0.6
    via2_array $br(topx) [expr {$yu + 2.5}] 2 4
}

# bottom device: one row of xmbb over two rows of xmba, two-finger units sharing their
# drain strip, sources to substrate bands, and the replica's fingers in the centre unit
# of each row (xmrbb beside the held-off xmrbz, xmrba beside one xmrbc, two xmrbc)
proc bottom_device {} {
    global bot br
    set x $bot(x)
    device xmbb sky130_fd_pr__nfet_01v8_lvt $x $bot(yb) 6.4 0.4 44 1 0
    dummies xmbb top
    set drains {}
    for {set u 0} {$u < 21} {incr u} {
        set k [expr {2 * $u + 2}]
        if {$u != 10} {lappend drains $k}
        if {$u % 3 == 0 && $u != 10} {stub xmbb [expr {$k - 1}] $bot(vgx)}
    }
    bar xmbb 1 20
    bar xmbb 23 42
    bar xmbb 21 21
    bar xmbb 22 22
    stub xmbb 21 $bot(vgx)
    stub xmbb 22 $bot(vssg)
    stub xmbb 42 $bot(vgx)
    hwire m2 $bot(vgx) [gx xmbb 1] [expr {max($bot(vgxr), [gx xmbb 42])}]
    hwire m2 $bot(vssg) [gx xmbb 22] [sx xmbb 44]
    extend xmbb 44 $bot(vssg)
    via1 [sx xmbb 44] $bot(vssg)

    # sources down to the substrate band, drains on the bridge's bot strap
    foreach k [concat 0 44 [alternate 1 43]] {extend xmbb $k 0.6}
    foreach k $drains {
        for {set y [expr {$br(dn) - 3.8}]} {$y < $br(dn) - 1.0} {set y [expr {$y + 0.5}]} {via1 [sx xmbb $k] $y}
    }
    set ypad [expr {$bot(yb) + 2.2}]
    via1 [sx xmbb 22] $ypad
    via2 [sx xmbb 22] $ypad

    tap_band psd psc [expr {$x - 24.1}] $bot(tap1) [expr {$bot(colr) - 0.6}] [expr {$bot(tap1) + 0.5}]
    tap_band psd psc [expr {$x - 24.1}] $bot(tap2) [expr {$bot(colr) - 0.6}] [expr {$bot(tap2) + 0.5}]
    vwire m1 [expr {$bot(colr) - 0.75}] 0.6 [expr {$bot(tap2) + 0.25}] 0.3

    foreach {name y side rail} [list xmba_lower $bot(ya1) top [expr {$bot(tap1) + 0.5}] xmba_upper $bot(ya2) bottom $bot(tap2)] {
        if {$side eq "top"} {
            device $name sky130_fd_pr__nfet_01v8_lvt $x $y 1.5 1.7 24 1 0
            set sign 1
        } else {
            device $name sky130_fd_pr__nfet_01v8_lvt $x $y 1.5 1.7 24 0 1
            set sign -1
        }
        dummies $name $side
        set dlist {}
        for {set u 0} {$u < 11} {incr u} {
            set f [expr {2 * $u + 1}]
            if {$u == 5} {
                if {$side eq "top"} {
                    bar $name $f $f $side
                    stub $name $f $bot(vg) $side
                    bar $name [expr {$f + 1}] [expr {$f + 1}] $side
                    stub $name [expr {$f + 1}] $bot(vgl) $side
                } else {
                    bar $name $f [expr {$f + 1}] $side
                    stub $name [expr {$f + 1}] $bot(vgl) $side
                }
                continue
            }
            lappend dlist [expr {$f + 1}]
            if {$u % 3 == 0} {stub $name $f $bot(vg) $side}
        }
        bar $name 1 10 $side
        bar $name 13 22 $side
        stub $name 22 $bot(vg) $side
        foreach k [concat 0 24 [alternate 1 23]] {extend $name $k $rail}
        strap $name [expr {$y + 0.35 * $sign}] $dlist 0.3 $bot(coll) $bot(colr)
        strap $name [expr {$y - 0.35 * $sign}] {12} 0.3
        foreach xc [list $bot(coll) $bot(colr)] {via2 $xc [expr {$y + 0.35 * $sign}]}
        via2 [sx $name 12] [expr {$y - 0.35 * $sign}]
        lappend bot(rboty) [expr {$y - 0.35 * $sign}]
    }
    hwire m2 $bot(vg) [gx xmba_lower 1] [expr {max($bot(vgr), [gx xmba_lower 22])}]
    hwire m2 $bot(vgl) [gx xmba_lower 12] $bot(vglr)

    # xmba drains join the bot strap through two met3 columns
    foreach xc [list $bot(coll) $bot(colr)] {
        vwire m3 $xc [expr {$br(dn) - 3.4}] $bot(ya2) 0.5
        via2 $xc [expr {$br(dn) - 3.4}]
        via2 $xc [expr {$br(dn) - 1.6}]
    }
    lappend bot(rboty) $ypad
}

# replica load: xrrh on the left, xrl4 to xrl1 in a serpentine, joined by m1 at their ends
proc replica_load {} {
    global rl chan
    set yb $rl(bottom)
    set yh [expr {$yb + 5.83}]
    set yl [expr {$yb + 3.585}]
    resistor xrrh sky130_fd_pr__res_high_po_1p41 $rl(xh) $yh 7.56
    foreach name {xrl4 xrl3 xrl2 xrl1} x $rl(xl) {
        resistor $name sky130_fd_pr__res_high_po_2p85 $x $yl 3.13
    }
    lassign $rl(xl) x4 x3 x2 x1
    set ytop [expr {$yl + 3.585}]
    rect m1 $rl(xh) $yb $x4 [expr {$yb + 0.8}]
    rect m1 $x4 [expr {$ytop - 0.8}] $x3 $ytop
    rect m1 $x3 $yb $x2 [expr {$yb + 0.8}]
    rect m1 $x2 [expr {$ytop - 0.8}] $x1 $ytop
    rect m1 $x1 $yb [expr {$rl(rlox) + 0.13}] [expr {$yb + 0.8}]

    # ends to the channel lines
    vwire m1 $rl(midx) [expr {$yb + 0.4}] $chan(mid) 0.26
    via1 $rl(midx) $chan(mid)
    vwire m1 $rl(rlox) [expr {$yb + 0.4}] $chan(rlo) 0.26
    via1 $rl(rlox) $chan(rlo)
    via1 [expr {($x2 + $x1) / 2.0}] $chan(tap1)
    via1 $rl(xh) $chan(rhi)
    global chanx
    lappend chanx(mid) $rl(midx)
    lappend chanx(rlo) $rl(rlox)
    lappend chanx(tap1) [expr {($x2 + $x1) / 2.0}]
    lappend chanx(rhi) $rl(xh)
}

# small nmos switches in one row, gates down to their lines, strips up to the channel lines
proc switch_row {} {
    global sw chan chanx
    set x $sw(x)
    foreach {name model w gate nets} $sw(devices) {
        device $name $model $x $sw(y) $w 0.15 1 0 1
        bar $name 0 0 bottom
        stub $name 0 $sw($gate) bottom
        foreach k {0 1} net $nets {
            extend $name $k $chan($net)
            via1 [sx $name $k] $chan($net)
            lappend chanx($net) [sx $name $k]
        }
        set x [expr {$x + $sw(pitch)}]
    }
    foreach gate {vdd lo lob en enb} {
        hwire m2 $sw($gate) $sw(linel) $sw(liner)
    }
}

# each channel line runs between its outermost connections
proc chan_lines {} {
    global chan chanx
    foreach net [array names chanx] {
        set xs $chanx($net)
        hwire m2 $chan($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# nmos bias master and the amplifier's folding sinks and cascodes
proc bias_nmos {} {
    global nb
    device xmb1 sky130_fd_pr__nfet_01v8 $nb(x) $nb(yb1) 4 4 5 1 0
    device xmb0 sky130_fd_pr__nfet_01v8 $nb(x) $nb(yb0) 4 4 4 0 1
    bar xmb1 0 4 top
    bar xmb0 0 3 bottom
    stub xmb1 2 $nb(ibias0) top
    stub xmb0 2 $nb(ibias0) bottom
    foreach k {0 2 4} {extend xmb1 $k 0.6}
    foreach k {0 2 4} {extend xmb0 $k $nb(tap0)}
    tap_band psd psc [expr {[sx xmb1 0] - 0.2}] $nb(tap0) [expr {[sx xmb1 5] + 0.2}] [expr {$nb(tap0) + 0.5}]
    strap xmb1 [expr {$nb(yb1) + 1.0}] {1 3 5} 0.3 $nb(nb1x)
    strap xmb0 [expr {$nb(yb0) - 1.0}] {1 3} 0.3 $nb(nb0x)
    hwire m2 $nb(ibias0) $nb(ibiasx) [gx xmb0 2]
    via2 $nb(ibiasx) $nb(ibias0)

    # cascodes of the master, the folding cascodes and the vcn diode in one row
    set y $nb(yk)
    device xmk0 sky130_fd_pr__nfet_01v8_lvt $nb(xk0) $y 4 0.5 4 1 0
    device xmk1 sky130_fd_pr__nfet_01v8_lvt $nb(xk1) $y 4 0.5 5 1 0
    device xmkp sky130_fd_pr__nfet_01v8_lvt $nb(xkp) $y 2 0.5 1 1 0
    device xmkm sky130_fd_pr__nfet_01v8_lvt $nb(xkm) $y 2 0.5 1 1 0
    device xmnd sky130_fd_pr__nfet_01v8_lvt $nb(xnd) $y 0.8 8 1 1 0
    bar xmk0 0 3
    bar xmk1 0 4
    stub xmk0 0 $nb(ibias1)
    stub xmk1 4 $nb(ibias1)
    tie xmk0 3 2
    foreach name {xmkp xmkm} {
        bar $name 0 0
        stub $name 0 $nb(vcn)
    }
    bar xmnd 0 0
    tie xmnd 1 0
    stub xmnd 0 $nb(vcn)
    extend xmnd 0 $nb(tap0)
    hwire m2 $nb(ibias1) [gx xmk0 0] [gx xmk1 4]
    hwire m2 $nb(vcn) $nb(vcnx) [gx xmnd 0]
    via2 $nb(vcnx) $nb(vcn)

    strap xmk0 [expr {$y - 1.2}] {0 2 4} 0.3 {} $nb(nb0x)
    strap xmk1 [expr {$y - 0.6}] {0 2 4} 0.3 {} $nb(nb1x)
    strap xmk1 [expr {$y + 0.6}] {1 3 5} 0.3 $nb(vcpx)
    strap xmk0 [expr {$y + 1.2}] {1 3} 0.3 $nb(ibiasx)
    riser $nb(nb0x) [list [expr {$nb(yb0) - 1.0}] [expr {$y - 1.2}]] 0.4
    riser $nb(nb1x) [list [expr {$nb(yb1) + 1.0}] [expr {$y - 0.6}]] 0.4

    # folding cascodes: sources from the sinks, drains to the loads and to vg
    extend xmkp 0 $nb(fpk)
    via1 [sx xmkp 0] $nb(fpk)
    hwire m2 $nb(fpk) $nb(fpx) [sx xmkp 0]
    via2 $nb(fpx) $nb(fpk)
    extend xmkm 0 $nb(fmk)
    via1 [sx xmkm 0] $nb(fmk)
    hwire m2 $nb(fmk) $nb(fmx) [sx xmkm 0]
    via2 $nb(fmx) $nb(fmk)
    strap xmkp $y {1} 0.3 $nb(nlx)
    via2 $nb(nlx) $y
    strap xmkm $y {1} 0.3 {} $nb(vgx)
    via2 $nb(vgx) $y

    # folding sinks, facing rows in common centroid
    foreach {name y side order band} [list sink_lower $nb(ys1) top {fp fm} $nb(tap1) sink_upper $nb(ys2) bottom {fm fp} $nb(tap2)] {
        if {$side eq "top"} {
            device $name sky130_fd_pr__nfet_01v8 $nb(xs) $y 4.9 4 6 1 0
        } else {
            device $name sky130_fd_pr__nfet_01v8 $nb(xs) $y 4.9 4 6 0 1
        }
        dummies $name $side
        bar $name 1 4 $side
        stub $name 2 $nb(ibias2) $side
        foreach k {0 1 3 5 6} {extend $name $k $band}
        tap_band psd psc [expr {[sx $name 0] - 0.2}] [expr {min($band, $band + ($side eq "top" ? -0.5 : 0.5))}] \
            [expr {[sx $name 6] + 0.2}] [expr {max($band, $band + ($side eq "top" ? -0.5 : 0.5))}]
        foreach net $order k {2 4} {
            if {$net eq "fp"} {
                strap $name [expr {$y + $nb(fpdy)}] [list $k] 0.3 $nb(fpx)
                via2 $nb(fpx) [expr {$y + $nb(fpdy)}]
            } else {
                strap $name [expr {$y - 1.0}] [list $k] 0.3 $nb(fmx)
                via2 $nb(fmx) [expr {$y - 1.0}]
            }
        }
    }
    hwire m2 $nb(ibias2) [gx sink_lower 2] $nb(ibiasx)
    via2 $nb(ibiasx) $nb(ibias2)
}

# small pmos devices in two rows facing a shared set of lines: the lower row's
# strips go up to them, the upper row's down
proc pmos_rows {} {
    global pr
    foreach {row side} {lower bottom upper top} {
        foreach {name model x w l nf gate nets} $pr($row) {
            if {$side eq "bottom"} {
                device $name $model $x [expr {$pr(y$row)}] $w $l $nf 0 1
            } else {
                device $name $model $x [expr {$pr(y$row)}] $w $l $nf 1 0
            }
            bar $name 0 [expr {$nf - 1}] $side
            if {$gate eq "tie"} {
                tie $name 0 0 $side
            } else {
                stub $name 0 $pr(gate,$gate) $side
            }
            for {set k 0} {$k <= $nf} {incr k} {
                set net [lindex $nets $k]
                extend $name $k $pr(line,$net)
                via1 [sx $name $k] $pr(line,$net)
            }
        }
    }
    foreach net $pr(lines) {
        hwire m2 $pr(line,$net) $pr(left) $pr(end,$net)
    }
    foreach gate {vbp vcp} {
        hwire m2 $pr(gate,$gate) $pr(gatel,$gate) $pr(gater,$gate)
    }
    foreach gate {en lo lob} {
        hwire m2 $pr(gate,$gate) $pr(left) $pr(logicr)
    }
}

# amplifier pair, common centroid ABBA between end dummies, in its own well at the tail
proc amplifier_pair {} {
    global pair pr
    set y $pair(y)
    device pair sky130_fd_pr__pfet_01v8_lvt $pair(x) $y 15 2 10 1 0
    dummies pair top
    foreach u {0 1 2 3} net {fp fm fm fp} {
        set f [expr {2 * $u + 1}]
        bar pair $f [expr {$f + 1}]
        if {$net eq "fp"} {
            stub pair $f $pair(sense)
            strap pair $pair(fp) [list [expr {$f + 1}]] 0.4 $pair(fpx)
        } else {
            stub pair $f $pair(vcmref)
            strap pair $pair(fm) [list [expr {$f + 1}]] 0.4 $pair(fmx)
        }
    }
    via2 $pair(fpx) $pair(fp)
    via2 $pair(fmx) $pair(fm)
    strap pair $pr(line,tail) {0 1 3 5 7 9 10} 0.4 $pr(tailx) $pair(welr)
    hwire m2 $pair(sense) $pair(sensex) [gx pair 7]
    hwire m2 $pair(vcmref) [gx pair 1] $pair(welr)
    rect nwell $pair(well) [expr {$y - 8.5}] [expr {$pair(welr) + 0.6}] [expr {$y + 8.2}]
    foreach x [list [expr {$pair(well) + 0.4}] [expr {$pair(welr) - 0.2}]] {
        tap_band nsd nsc $x [expr {$y - 7.7}] [expr {$x + 0.41}] [expr {$y + 7.7}]
        via1 [expr {$x + 0.205}] $pr(line,tail)
    }
}

load tx_drv
box values 0 0 0 0

# floorplan: the current source on top, cascodes, small pmos and the amplifier pair
# below it, then the bridge, the bottom device, the replica and the nmos bias
set src(x) 51.5
set src(y1) 53.3
set src(y2) 58.8
set src(y3) 64.3
set src(y4) 69.8
set src(gate1) 56.05
set src(gate2) 67.05
set src(nsax) 1.0
set src(nsbx) 2.4
set src(rsax) 3.6
set src(vddx) 97.6
foreach net {vdd nsa nsb rsa} {set src(${net}y) {}}

set cas(y) 40.5
set cas(xa) 9.6
set cas(xr) 15.0
set cas(xb) 27.6
set cas(vcp) 49.45
set cas(vcpx) 4.5
set cas(nsa) 47.0
set cas(rsa) 46.0
set cas(nsb) 45.0
set cas(top) 34.0
set cas(rtop) 35.5
set cas(topb) 34.0
set cas(rtopx) 15.0
set cas(topbx) 17.6

set br(x) 6.6
set br(dn) 6.3
set br(up) 18.3
set br(a) 12.55
set br(ab) 12.05
set br(stx) 14.2
set br(sdx) 16.6
set br(topx) 11.2
set br(lob) 31.2
set br(lo) 31.7

set bot(x) 43.5
set bot(yb) 5.0
set bot(vgx) 9.05
set bot(vssg) 9.55
set bot(tap1) 9.9
set bot(ya1) 11.5
set bot(vgl) 12.95
set bot(vg) 13.45
set bot(ya2) 14.89
set bot(tap2) 16.0
set bot(coll) [expr {$bot(x) - 24.7}]
set bot(colr) [expr {$bot(x) + 24.7}]
set bot(rboty) {}
set br(botr) [expr {$bot(colr) + 0.3}]

# risers between the bottom device, the switch row and the pmos rows
set x(vgx) 61.4
set x(vg) 62.2
set x(vgl) 63.0
set x(vbp) 63.8
set x(vss) 65.6
set x(sense) 67.2
set x(vdd) 52.0
set bot(vgxr) $x(vgx)
set bot(vgr) $x(vg)
set bot(vglr) $x(vgl)

set chan(tap1) 23.97
set chan(mid) 24.47
set chan(rlo) 24.97
set chan(rbot) 25.47
set chan(vss) 25.97
set chan(sense) 26.47
set chan(rtop) 26.97
set chan(vgx) 27.47
set chan(vg) 27.97
set chan(rhi) 28.66
set chan(vgl) 29.66
set chan(ibias) 29.16
set chan(lob) 30.16
set chan(enb) 30.66

set rl(bottom) 17.2
set rl(xh) 20.5
set rl(xl) {24.1 28.35 32.6 36.85}
set rl(midx) 22.3
set rl(rlox) 38.6
set rl(right) 42.0

# logic risers beside the switch row
set x(lo) 39.3
set x(lob) 40.1
set x(en) 40.9
set x(enb) 41.7

set sw(x) 43.0
set sw(pitch) 1.55
set sw(y) 22.0
set sw(vdd) 17.1
set sw(lo) 17.6
set sw(lob) 18.1
set sw(en) 18.6
set sw(enb) 19.1
set sw(linel) $x(lo)
set sw(liner) 65.0
set sw(devices) {
    xmru sky130_fd_pr__nfet_01v8 1.5 vdd {rtop rhi}
    xmtf sky130_fd_pr__nfet_01v8 1 lob {sense mid}
    xmtl sky130_fd_pr__nfet_01v8 1 lo {sense tap1}
    xmrd sky130_fd_pr__nfet_01v8 1.6 vdd {rlo rbot}
    xmre1 sky130_fd_pr__nfet_01v8 1.6 lo {rlo rbot}
    xmre2 sky130_fd_pr__nfet_01v8 1.6 lo {rlo rbot}
    xmre3 sky130_fd_pr__nfet_01v8 1.6 lo {rlo rbot}
    xmgn sky130_fd_pr__nfet_01v8_lvt 4 lob {vgx vg}
    xmgd sky130_fd_pr__nfet_01v8 1 lo {vgx vss}
    xmhn sky130_fd_pr__nfet_01v8_lvt 2 lo {vgl vg}
    xmhd sky130_fd_pr__nfet_01v8 1 lob {vgl vss}
    xmln sky130_fd_pr__nfet_01v8 0.5 lo {lob vss}
    xmen sky130_fd_pr__nfet_01v8 0.5 en {enb vss}
    xmoi sky130_fd_pr__nfet_01v8 1 enb {ibias vss}
    xmog sky130_fd_pr__nfet_01v8 1 enb {vg vss}
}

set nb(x) 85.4
set nb(yb1) 3.4
set nb(yb0) 9.3
set nb(ibias0) 6.25
set nb(tap0) 11.8
set nb(yk) 14.9
set nb(ibias1) 17.75
set nb(vcn) 18.25
set nb(xk0) 75.5
set nb(xk1) 80.5
set nb(xkp) 84.5
set nb(xkm) 86.5
set nb(xnd) 92.5
set nb(fpk) 13.1
set nb(fmk) 12.6
set nb(ys1) 22.0
set nb(ys2) 28.3
set nb(ibias2) 25.15
set nb(tap1) 19.25
set nb(tap2) 31.05
set nb(xs) 85.4
set nb(fpx) 69.4
set nb(fpdy) 1.4
set nb(fmx) 70.2
set nb(vcpx) 71.8
set nb(ibiasx) 73.2
set nb(vcnx) 74.0
set nb(nlx) 74.8
set nb(nb0x) 78.0
set nb(nb1x) 83.3
set nb(vgx) 87.7
set x(xrc) 71.0
set x(xrcy) 12.2

set pr(ylower) 35.6
set pr(yupper) 46.2
set pr(lower) {
    xmrm sky130_fd_pr__pfet_01v8_lvt 40.5 3.5 1.75 1 vbp {vdd nrm}
    xmrc sky130_fd_pr__pfet_01v8_lvt 43.5 4 0.35 2 vcp {vbp nrm vbp}
    xmat sky130_fd_pr__pfet_01v8_lvt 46.5 4.4 1.75 1 vbp {vdd tail}
    xmnb sky130_fd_pr__pfet_01v8_lvt 49.5 0.6 1.75 1 vbp {vcn vdd}
    loads sky130_fd_pr__pfet_01v8_lvt 57.5 5 5 2 tie {nl vdd vg}
}
set pr(upper) {
    xmov sky130_fd_pr__pfet_01v8 53.5 1 0.15 1 en {vbp vdd}
    xmei sky130_fd_pr__pfet_01v8 54.7 1 0.15 1 en {enb vdd}
    xmli sky130_fd_pr__pfet_01v8 55.9 1 0.15 1 lo {lob vdd}
    xmgp sky130_fd_pr__pfet_01v8_lvt 59.0 4 0.35 2 lo {vgx vg vgx}
    xmhp sky130_fd_pr__pfet_01v8_lvt 61.2 4 0.35 1 lob {vgl vg}
}
set pr(lines) {vdd nrm vbp vcn nl vg enb lob vgx vgl}
set y 38.6
foreach net $pr(lines) {
    set pr(line,$net) $y
    set y [expr {$y + 0.5}]
}
set pr(line,tail) 36.0
foreach net $pr(lines) {set pr(end,$net) $x(vbp)}
set pr(end,vdd) $src(vddx)
set pr(end,vcn) $nb(vcnx)
set pr(end,nl) $nb(nlx)
set pr(end,vg) $nb(vgx)
set pr(gate,vbp) 32.2
set pr(gate,vcp) 32.7
set pr(gate,en) 49.0
set pr(gate,lo) 49.5
set pr(gate,lob) 50.0
set pr(gatel,vbp) 40.5
set pr(gater,vbp) $x(vbp)
set pr(gatel,vcp) $cas(vcpx)
set pr(gater,vcp) $nb(vcpx)
set pr(left) 38.3
set pr(logicr) 63.0
set pr(right) 97.6
set pr(tailx) 47.0

set pair(x) 81.8
set pair(y) 40.8
set pair(sense) 49.2
set pair(vcmref) 49.7
set pair(fp) 45.0
set pair(fm) 46.0
set pair(fpx) $nb(fpx)
set pair(fmx) $nb(fmx)
set pair(sensex) $x(sense)
set pair(well) 66.2
set pair(welr) 96.8

set mim(x) 25.0
set mim(y) 61.0
set mim(vgy) 50.2

source_array
cascodes
bridge
bottom_device
replica_load
switch_row
bias_nmos
pmos_rows
amplifier_pair

# wells and taps
rect nwell 0.0 31.6 64.9 50.9
rect nwell 4.6 50.9 98.4 73.0
tap_band nsd nsc 5.0 72.2 97.4 72.61
tap_band nsd nsc 5.0 60.95 97.4 61.36
tap_band psd psc 0.0 0.0 98.4 0.6
tap_band nsd nsc 38.3 32.2 38.71 48.0
via1 38.505 $pr(line,vdd)

# drains of the cascodes down to the bridge, the steering switches and the replica
vwire m3 $br(topx) [expr {$br(up) + 1.5}] $cas(top) 1.2
foreach dx {-0.5 0 0.5} {via2 [expr {$br(topx) + $dx}] $cas(top)}
rect m2 [sx xmsd 0] [expr {$br(topb) - 1.5}] [expr {$cas(topbx) + 0.2}] [expr {$br(topb) + 1.5}]
riser $cas(topbx) [list $br(topb) $cas(topb)] 0.5
lappend chanx(rtop) $cas(rtopx)
riser $cas(rtopx) [list $chan(rtop) $cas(rtop)] 0.5

# vcp: cascode gates, the reference cascode, xrc and xmk1
riser $cas(vcpx) [list $pr(gate,vcp) $cas(vcp)] 0.4
set xrcb [expr {$x(xrcy) - 10.6}]
set xrct [expr {$x(xrcy) + 10.6}]
resistor xrc sky130_fd_pr__res_high_po_0p35 $x(xrc) $x(xrcy) 17.45
via1 $x(xrc) $xrcb
hwire m2 $xrcb $x(xrc) $nb(vcpx)
riser $nb(vcpx) [list $xrcb [expr {$nb(yk) + 0.6}] $pr(gate,vcp)] 0.4

# vbp: source gates, reference, amplifier tail, xmnb, xmov and xrc
via1 $x(xrc) $xrct
hwire m2 $xrct $x(vbp) $x(xrc)
riser $x(vbp) [list $xrct $pr(gate,vbp) $pr(line,vbp) $src(gate1) $src(gate2)] 0.4

# bottom gates between the bottom device, the switch row and the pmos rows
riser $x(vgx) [list $bot(vgx) $chan(vgx) $pr(line,vgx)] 0.4
riser $x(vgl) [list $bot(vgl) $chan(vgl) $pr(line,vgl)] 0.4
riser $x(vg) [list $bot(vg) $chan(vg) $pr(line,vg)] 0.4
vwire m3 $x(vg) $pr(line,vg) $mim(vgy) 0.4
riser $nb(vgx) [list $nb(yk) $pr(line,vg)] 0.4
riser $nb(vcnx) [list $nb(vcn) $pr(line,vcn)] 0.4
riser $nb(nlx) [list $nb(yk) $pr(line,nl)] 0.4
riser [sx xmbb 22] [concat $bot(rboty) $chan(rbot)] 0.4
lappend chanx(rbot) [sx xmbb 22]

# folding nodes, sense and ibias
riser $nb(fpx) [list $nb(fpk) [expr {$nb(ys1) + $nb(fpdy)}] [expr {$nb(ys2) + $nb(fpdy)}] $pair(fp)] 0.4
riser $nb(fmx) [list $nb(fmk) [expr {$nb(ys1) - 1.0}] [expr {$nb(ys2) - 1.0}] $pair(fm)] 0.4
lappend chanx(sense) $x(sense)
riser $x(sense) [list $chan(sense) $pair(sense)] 0.4
lappend chanx(ibias) $nb(ibiasx)
riser $nb(ibiasx) [list $nb(ibias0) [expr {$nb(yk) + 1.2}] $nb(ibias2) $chan(ibias)] 0.4

# logic lines
hwire m2 $br(lob) [gx xmst 3] $x(lob)
hwire m2 $br(lo) [gx xmsd 0] $x(lo)
lappend chanx(lob) $x(lob)
lappend chanx(enb) $x(enb)
riser $x(lo) [list $sw(lo) $br(lo) $pr(gate,lo)] 0.4
riser $x(lob) [list $sw(lob) $chan(lob) $br(lob) $pr(line,lob) $pr(gate,lob)] 0.4
riser $x(en) [list $sw(en) $pr(gate,en)] 0.4
riser $x(enb) [list $sw(enb) $chan(enb) $pr(line,enb)] 0.4

foreach net {vgx vg vgl} {lappend chanx($net) $x($net)}

# vss, with the port on the substrate band where the bottom device's return meets its riser,
# so that the nmos bias to its right carries none of the 2 mA return
foreach dx {-0.5 0 0.5} {
    via1 [expr {$x(vss) + $dx}] 0.3
    via2 [expr {$x(vss) + $dx}] 0.3
}
rect m3 [expr {$x(vss) - 0.75}] 0.05 [expr {$x(vss) + 0.75}] 0.55
hwire m2 0.3 19.5 [expr {$x(vss) + 0.5}] 0.5
for {set xv 20.0} {$xv < $x(vss) - 0.6} {set xv [expr {$xv + 1.0}]} {via1 $xv 0.3}
vwire m1 97.0 0.6 [expr {$nb(tap0) + 0.5}] 0.3
rect m1 96.0 $nb(tap0) 97.15 [expr {$nb(tap0) + 0.5}]
foreach y [list [expr {$nb(tap1) - 0.25}] [expr {$nb(tap2) + 0.25}]] {
    hwire m2 $y $x(vss) 98.0
    for {set xv 73.0} {$xv < 98.0} {set xv [expr {$xv + 2.0}]} {via1 $xv $y}
}
lappend chanx(vss) $x(vss)
riser $x(vss) [list 0.3 [expr {$nb(tap1) - 0.25}] $chan(vss) [expr {$nb(tap2) + 0.25}] $mim(y)] 0.4

# vdd enters at the middle of the source rows, and each row's m2 strap is doubled in m3 where
# the capacitor and the risers leave room, so the rows see the reference's supply within 0.5 mV
hwire m2 $sw(vdd) $sw(linel) $src(vddx)
foreach xv [list $x(vdd) $src(vddx)] {
    foreach y [concat $src(vddy) $pr(line,vdd) $sw(vdd) 72.4] {
        via2 [expr {$xv - 0.25}] $y
        via2 [expr {$xv + 0.25}] $y
    }
    via1 [expr {$xv - 0.25}] 72.4
    via1 [expr {$xv + 0.25}] 72.4
}
vwire m3 $x(vdd) $sw(vdd) 72.4 1.2
vwire m3 $src(vddx) $pr(line,vdd) 72.4 1.0
foreach y $src(vddy) {
    foreach {x1 x2} {37.5 62.8 66.7 97.1} {
        hwire m3 $y $x1 $x2 0.8
        for {set xv [expr {$x1 + 0.5}]} {$xv < $x2} {set xv [expr {$xv + 3.0}]} {via2 $xv $y}
    }
}

# compensation capacitor over the source array
# the kit's generator brings the bottom plate up to a metal4 strip on its right edge, so the
# top plate's wire leaves downwards
load tx_drv_xcc
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 20 l 20}]
load tx_drv
box values $mim(x)um $mim(y)um $mim(x)um $mim(y)um
getcell tx_drv_xcc child 0 0
vwire m4 [expr {$mim(x) - 2.0}] $mim(vgy) [expr {$mim(y) - 9.0}] 0.6
hwire m4 $mim(vgy) [expr {$mim(x) - 2.0}] $x(vg) 0.6
via3 $x(vg) $mim(vgy)
hwire m4 $mim(y) [expr {$mim(x) + 10.7}] $x(vss) 0.6
via3 $x(vss) $mim(y)

chan_lines

# well and substrate taps within 15 um of every device
tap_band nsd nsc 5.0 32.6 5.41 48.4
tap_band nsd nsc 16.1 32.6 16.51 48.4
tap_band nsd nsc 64.0 32.6 64.41 48.4
tap_band psd psc 1.0 0.6 1.41 24.0

# ports
label_port a m2 [expr {$br(x) - 4.0}] $br(a)
label_port ab m2 [expr {$br(x) - 4.0}] $br(ab)
label_port outp m3 $br(outp) $br(up)
label_port outn m3 $br(outn) $br(up)
label_port ibias m3 $nb(ibiasx) 28.0
label_port vcmref m2 [expr {$pair(welr) - 0.5}] $pair(vcmref)
label_port lo m3 $x(lo) 30.0
label_port en m3 $x(en) 30.0
label_port vdd m3 $x(vdd) 45.0
label_port vss m1 [expr {$x(vss) + 1.7}] 0.3

select top cell
gds write tx_drv
quit -noprompt
