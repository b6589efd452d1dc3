drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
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

# devices as rx_sum draws them, one subcell each, placed by the centre of their diffusion
proc device {name model x y w l nf {top 1} {bottom 0}} {
    global geom
    load rx_buf_$name
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $top botc $bottom]]
    sky130::${model}_draw $params
    if {[string match *pfet* $model]} {set diff pdiff; set gap 0.32} else {set diff ndiff; set gap 0.275}

    box values -100um -100um 100um 100um
    select area $diff
    set bounds [select bbox]
    select clear
    set shift [magic::i2u [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]
    set origin [expr {$y - $shift}]

    load rx_buf
    box values ${x}um ${origin}um ${x}um ${origin}um
    getcell rx_buf_$name child 0 0
    # the generator spreads multi-finger minimum-length devices to 0.48 um, so their
    # gate contacts can alternate between the two sides
    set pitch [expr {$l < 0.2 && $nf > 1 ? 0.48 : $l + 0.29}]
    set geom($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch $pitch gap $gap half [expr {max($l - 0.04, 0.29) / 2.0}]]
}

proc gx {name k} {
    expr {[g $name x] + ($k + 0.5 - [g $name nf] / 2.0) * [g $name pitch]}
}

proc g {name key} {
    global geom
    return [dict get $geom($name) $key]
}

# metal2 strap across a device with a via on each listed strip
proc strap {name y strips {left {}} {right {}}} {
    set xs {}
    foreach k $strips {
        lappend xs [sx $name $k]
        via1 [sx $name $k] $y
    }
    if {$left eq {}} {set left [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]}
    if {$right eq {}} {set right [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]}
    hwire m2 $y $left $right
}

# x of strip k, y of the gate contact row
proc sx {name k} {
    expr {[g $name x] + ($k - [g $name nf] / 2.0) * [g $name pitch]}
}

proc gy {name side} {
    set offset [expr {[g $name w] / 2.0 + [g $name gap]}]
    if {$side eq "top"} {
        return [expr {[g $name y] + $offset}]
    }
    return [expr {[g $name y] - $offset}]
}

# metal1 over the gate contact, reaching into the gap between the rows
proc gate_bar {name side} {
    set y [gy $name $side]
    set x1 [expr {[g $name x] - [g $name half]}]
    set x2 [expr {[g $name x] + [g $name half]}]
    if {$side eq "top"} {
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.415}]
        return [expr {$y + 0.415}]
    }
    rect m1 $x1 [expr {$y - 0.415}] $x2 [expr {$y + 0.115}]
    return [expr {$y - 0.415}]
}

# strip k extended to height y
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

load rx_buf
box values 0 0 0 0

# first inverter on the right, the same devices and orientation as rx_sum's xmon and xmop
device xn1 sky130_fd_pr__nfet_01v8 3.6 1.91 2 0.15 1
device xp1 sky130_fd_pr__pfet_01v8_lvt 3.6 7.0 4 0.35 1 0 1
device xp1e sky130_fd_pr__pfet_01v8 6.5 7.0 4 0.15 8 0 1

# second inverter on the left, drawn the same way
device xn2 sky130_fd_pr__nfet_01v8 1.5 1.235 0.65 0.15 1
device xp2 sky130_fd_pr__pfet_01v8 1.5 5.975 1.95 0.15 1 0 1

# well and taps
rect nwell 0 4.2 8.8 10.5
tap_band psd psc 0.2 0 9.0 0.41
tap_band nsd nsc 0.2 9.9 8.5 10.31

# sources to the taps
foreach name {xn1 xn2} {
    extend $name 1 0.2
}
extend xp2 1 10.1

# vdd to the series pfet's sources, p1 from its drains to xp1, as rx_sum's xmoe
strap xp1e 5.8 {0 2 4 6 8} {} 8.8
vwire m2 8.8 5.8 10.1
hwire m2 10.1 8.3 8.8
via1 8.3 10.1
strap xp1e 7.1 {1 3 5 7} [sx xp1 1]
via1 [sx xp1 1] 7.1

# the series pfet's gates on both sides, held on from vss
set yb [gy xp1e bottom]
set yt [gy xp1e top]
set xr [expr {[sx xp1e 8] + 0.43}]
rect m1 [expr {[gx xp1e 0] - 0.145}] [expr {$yb - 0.115}] [expr {$xr + 0.15}] [expr {$yb + 0.115}]
rect m1 [expr {[gx xp1e 1] - 0.145}] [expr {$yt - 0.115}] [expr {$xr + 0.15}] [expr {$yt + 0.115}]
vwire m1 $xr 0.2 $yt

# in: first inverter gates
set low [gate_bar xn1 top]
set high [gate_bar xp1 bottom]
vwire m1 3.6 $low $high 0.29

# mid: first inverter drains to second inverter gates
set low [gate_bar xn2 top]
set high [gate_bar xp2 bottom]
vwire m1 1.5 $low $high 0.29
hwire m1 3.9 1.5 2.15
via1 2.15 3.9
via1 [sx xn1 0] [g xn1 y]
via1 [sx xp1 0] [g xp1 y]
vwire m2 [expr {([sx xn1 0] + [sx xp1 0]) / 2.0}] [g xn1 y] [g xp1 y] 0.42
hwire m2 3.9 2.15 [expr {([sx xn1 0] + [sx xp1 0]) / 2.0}]

# out: second inverter drains
via1 [sx xn2 0] [g xn2 y]
via1 [sx xp2 0] [g xp2 y]
vwire m2 [sx xn2 0] [g xn2 y] [g xp2 y]

# ports
label_port vdd m1 2.3 10.1
label_port vss m1 2.3 0.2
label_port in m1 3.6 3.9
label_port out m2 [sx xn2 0] 3.9

select top cell
gds write rx_buf
quit -noprompt
