drc off
snap internal

# drawing helpers, all in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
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

# devices from the kit generators, one subcell each
# b-side devices are placed mirrored and count their strips and gates from the
# right, so one description of a path draws both

proc device {name model x y w l nf {top 1} {bottom 0} {flip 0}} {
    global geom
    load tx_pre_$name
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $top botc $bottom]]
    sky130::${model}_draw $params
    if {[string match *pfet* $model]} {set diff pdiff; set gap 0.32} else {set diff ndiff; set gap 0.275}

    # a gate contact on one side only moves the device off the cell origin
    box values -100um -100um 100um 100um
    select area $diff
    set bounds [select bbox]
    select clear
    set shift [magic::i2u [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]
    set origin [expr {$y - $shift}]

    load tx_pre
    box values [um $x] [um $origin] [um $x] [um $origin]
    if {$flip} {
        getcell tx_pre_$name h child 0 0
    } else {
        getcell tx_pre_$name child 0 0
    }
    set pitch [expr {$l + 0.29}]
    if {$nf > 1} {set pitch [expr {max($pitch, 0.48)}]}
    set geom($name) [dict create x $x y $y w $w l $l nf $nf flip $flip \
        pitch $pitch gap $gap half [expr {max($l - 0.04, 0.29) / 2.0}]]
}

proc g {name key} {
    global geom
    return [dict get $geom($name) $key]
}

proc sx {name k} {
    if {[g $name flip]} {set k [expr {[g $name nf] - $k}]}
    expr {[g $name x] + ($k - [g $name nf] / 2.0) * [g $name pitch]}
}

proc gx {name k} {
    if {[g $name flip]} {set k [expr {[g $name nf] - 1 - $k}]}
    expr {[g $name x] + ($k + 0.5 - [g $name nf] / 2.0) * [g $name pitch]}
}

proc gy {name {side top}} {
    set offset [expr {[g $name w] / 2.0 + [g $name gap]}]
    if {$side eq "top"} {
        return [expr {[g $name y] + $offset}]
    }
    return [expr {[g $name y] - $offset}]
}

# metal1 bar over gates k1..k2, optionally stretched to x = reach
proc gate_bar {name k1 k2 {side top} {reach {}}} {
    set y [gy $name $side]
    set xa [gx $name $k1]
    set xb [gx $name $k2]
    set x1 [expr {min($xa, $xb) - [g $name half]}]
    set x2 [expr {max($xa, $xb) + [g $name half]}]
    if {$reach ne {}} {
        set x1 [expr {min($x1, $reach)}]
        set x2 [expr {max($x2, $reach)}]
    }
    if {$side eq "top"} {
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.415}]
    } else {
        rect m1 $x1 [expr {$y - 0.415}] $x2 [expr {$y + 0.115}]
    }
}

# strip k extended in metal1 to height y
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

# at l = 0.15 the generator puts the gate contacts of a multi-finger device on
# alternate sides, so the fingers are joined in poly along the contact row
proc poly_join {name side} {
    set y [gy $name $side]
    set edge [expr {[g $name y] + ($side eq "top" ? 1 : -1) * ([g $name w] / 2.0 + 0.13)}]
    set xa [gx $name 0]
    set xb [gx $name [expr {[g $name nf] - 1}]]
    set far [expr {$side eq "top" ? $y + 0.165 : $y - 0.165}]
    rect poly [expr {min($xa, $xb) - 0.075}] $edge [expr {max($xa, $xb) + 0.075}] $far
}

# the contacts left on the rail side need more metal1 for its minimum area
proc contact_metal {name k1 k2 side} {
    set y [gy $name $side]
    set xa [gx $name $k1]
    set xb [gx $name $k2]
    rect m1 [expr {min($xa, $xb) - 0.225}] [expr {$y - 0.115}] [expr {max($xa, $xb) + 0.225}] [expr {$y + 0.115}]
}

# drain strips of a pmos and an nmos joined by a metal3 riser, with a via
# onto the horizontal track of their net
proc riser {x track {width 0.5}} {
    global pad_p pad_n
    via1 $x $pad_p
    via2 $x $pad_p
    via1 $x $pad_n
    via2 $x $pad_n
    vwire m3 $x $pad_n $pad_p $width
    via2 $x $track
}

# one gate line from the nmos gate contact up to the pmos one, tapped on a track
proc gate_line {x track} {
    global nmos_gate pmos_gate
    vwire m1 $x $nmos_gate $pmos_gate 0.26
    via1 $x $track
}

load tx_pre
box values 0 0 0 0

# rows: nmos diffusion tops at nmos_top, pmos diffusion bottoms at pmos_bottom
set nmos_top 4.15
set pmos_bottom 7.05
set nmos_gate [expr {$nmos_top + 0.275}]
set pmos_gate [expr {$pmos_bottom - 0.32}]
set pad_n 3.85
set pad_p 7.35
set vss_top 0.5
set vdd_bottom 11.8
set top 12.5
set edge 10.25

# horizontal metal2 tracks between the rows
array set track {
    firsta 4.6 seconda 5.1 secondb 5.6 firstb 6.1 input 6.6
}

proc nmos {name model x w nf {top 1} {bottom 0} {flip 0}} {
    global nmos_top
    device $name $model $x [expr {$nmos_top - $w / 2.0}] $w 0.15 $nf $top $bottom $flip
}

proc pmos {name x w nf {flip 0}} {
    global pmos_bottom
    device $name sky130_fd_pr__pfet_01v8 $x [expr {$pmos_bottom + $w / 2.0}] $w 0.15 $nf 0 1 $flip
}

# input inverter on the axis, drain on the a side
pmos xip 0 0.84 1
nmos xin sky130_fd_pr__nfet_01v8 0 0.42 1
gate_bar xip 0 0 bottom
gate_bar xin 0 0 top
gate_line 0 $track(input)
extend xip 1 $vdd_bottom
extend xin 1 $vss_top
foreach {name y} [list xip $pad_p xin $pad_n] {
    via1 -0.22 $y
    via2 -0.22 $y
    hwire m3 $y -0.22 -0.6 0.5
}
vwire m3 -0.6 $pad_n $pad_p 0.5
via2 -0.6 $track(input)

# one drive path, s = -1 for a (left of the axis) and 1 for ab
# nf1 stages: strip 0 is the drain, away from the axis
proc path {s p} {
    global track vdd_bottom vss_top pmos_gate nmos_gate pad_n pad_p edge
    set flip [expr {$s > 0}]
    set own $p
    set other [expr {$p eq "a" ? "b" : "a"}]

    # stages: position, devices with widths, input and output tracks
    set stages [list \
        1.2 x${own}1 0.84 0.42 input first$own \
        2.4 x${own}1x 0.42 0.42 first$other first$own \
        3.6 x${own}2 2.5 1 first$own second$own \
        4.8 x${own}2x 0.84 0.84 second$other second$own]
    foreach {distance name wp wn in out} $stages {
        set x [expr {$s * $distance}]
        pmos ${name}p $x $wp 1 $flip
        nmos ${name}n sky130_fd_pr__nfet_01v8 $x $wn 1 1 0 $flip
        gate_bar ${name}p 0 0 bottom
        gate_bar ${name}n 0 0 top
        gate_line $x $track($in)
        extend ${name}p 1 $vdd_bottom
        extend ${name}n 1 $vss_top
        riser [sx ${name}p 0] $track($out)
    }

    # output stage
    set x3 [expr {$s * 7.1}]
    set p3 x${own}3p
    set n3 x${own}3n
    set q3 x${own}3q
    set f3 x${own}3f
    pmos $p3 $x3 4 6 $flip
    nmos $n3 sky130_fd_pr__nfet_01v8 [expr {$s * 6.3}] 2.5 2 1 0 $flip
    nmos $q3 sky130_fd_pr__nfet_01v8 [expr {$s * 7.9}] 3 2 1 0 $flip
    nmos $f3 sky130_fd_pr__nfet_01v8_lvt [expr {$s * 9.25}] 1 1 0 1 $flip
    poly_join $p3 bottom
    poly_join $n3 top
    poly_join $q3 top
    contact_metal $p3 1 5 top
    contact_metal $n3 0 0 bottom
    contact_metal $q3 0 0 bottom

    # sources; the contacts on the rail side leave only the end strips free
    set source_p 10.55
    set source_n 2.3
    foreach k {0 2 4 6} {via1 [sx $p3 $k] $source_p}
    hwire m2 $source_p [sx $p3 0] [sx $p3 6]
    extend $p3 0 $vdd_bottom
    foreach name [list $n3 $q3] {
        foreach k {0 2} {via1 [sx $name $k] $source_n}
        extend $name 2 $vss_top
    }
    hwire m2 $source_n [sx $q3 0] [sx $n3 2]

    # output: drains strapped in metal2 and a riser between the rows, both
    # wider than minimum for the charging current of the switch gates
    foreach k {1 3 5} {via1 [sx $p3 $k] $pad_p}
    hwire m2 $pad_p [sx $p3 1] [sx $p3 5] 0.5
    via1 [sx $n3 1] $pad_n
    via1 [sx $q3 1] $pad_n
    hwire m2 $pad_n [sx $n3 1] [sx $q3 1] 0.5
    via2 $x3 $pad_p
    via2 $x3 $pad_n
    vwire m3 $x3 $pad_n $pad_p 0.8

    # gates of the pull-up and the direct pull-down
    set xg [gx $n3 1]
    gate_bar $p3 0 4 bottom [expr {$xg + $s * 0.13}]
    gate_bar $n3 1 1 top
    gate_line $xg $track(second$own)

    # follower: gate to vdd at the cell edge, source on the stage input,
    # drain on the gate bar of the followed pull-down
    set xe [expr {$s * 9.9}]
    gate_bar $f3 0 0 bottom $xe
    vwire m1 $xe [gy $f3 bottom] $vdd_bottom
    gate_bar $q3 1 1 top [expr {[sx $f3 1] + $s * 0.115}]
    extend $f3 1 [gy $q3 top]
    extend $f3 0 $track(second$own)
    via1 [sx $f3 0] $track(second$own)

    # tracks of this path
    hwire m2 $track(first$own) [expr {$s * 3.6}] [expr {-$s * 2.4}]
    hwire m2 $track(second$own) [sx $f3 0] [expr {-$s * 4.8}]
}

path -1 a
path 1 b

# input track, split at the axis: inverted to the a side, d to the b side
hwire m2 $track(input) -0.6 -1.2
hwire m2 $track(input) 0 1.2

# wells and taps
rect nwell [expr {-$edge}] [expr {$pmos_bottom - 0.5}] $edge $top
tap_band nsd nsc -10.05 $vdd_bottom 10.05 [expr {$top - 0.2}]
tap_band psd psc [expr {-$edge}] 0 $edge $vss_top

# ports
label_port vdd m1 0 [expr {$vdd_bottom + 0.25}]
label_port vss m1 0 0.25
label_port d m2 0.6 $track(input)
label_port a m3 -7.1 $track(secondb)
label_port ab m3 7.1 $track(secondb)

select top cell
gds write tx_pre
quit -noprompt
