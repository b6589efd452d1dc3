drc off
snap internal

# drawing helpers, all in um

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

# a tap band with its contact, li and metal1 stacked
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

# devices from the kit generators, one subcell each

proc device {name model x y w l nf {top 1} {bottom 0} {options {}}} {
    global geom
    load rx_sum_$name
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $top botc $bottom] $options]
    sky130::${model}_draw $params
    if {[string match *pfet* $model]} {set diff pdiff; set gap 0.32} else {set diff ndiff; set gap 0.275}

    # a gate contact on one side only moves the device off the cell origin
    box values -100um -100um 100um 100um
    select area $diff
    set bounds [select bbox]
    select clear
    set shift [magic::i2u [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]
    set origin [expr {$y - $shift}]

    load rx_sum
    box values ${x}um ${origin}um ${x}um ${origin}um
    getcell rx_sum_$name child 0 0
    # the generator spreads multi-finger minimum-length devices to 0.48 um, so their
    # gate contacts can alternate between the two sides
    set pitch [expr {$l < 0.2 && $nf > 1 ? 0.48 : $l + 0.29}]
    set geom($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch $pitch gap $gap half [expr {max($l - 0.04, 0.29) / 2.0}]]
}

proc resistor {name x y l} {
    load rx_sum_$name
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $l guard 0]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
    load rx_sum
    box values ${x}um ${y}um ${x}um ${y}um
    getcell rx_sum_$name child 0 0
}

proc g {name key} {
    global geom
    return [dict get $geom($name) $key]
}

# x of source/drain strip k, x of gate k, y of the gate row (top or bottom)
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

# metal1 bar over gates k1..k2, widened away from the device to carry a via
proc gate_bar {name k1 k2 {side top} {to {}}} {
    set y [gy $name $side]
    set x1 [expr {[gx $name $k1] - [g $name half]}]
    set x2 [expr {[gx $name $k2] + [g $name half]}]
    if {$to ne {}} {set x2 $to}
    if {$side eq "top"} {
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.415}]
        return [expr {$y + 0.255}]
    }
    rect m1 $x1 [expr {$y - 0.415}] $x2 [expr {$y + 0.115}]
    return [expr {$y - 0.255}]
}

# strip k joined to gate k2 (diodes and dummies)
proc tie {name k k2 {side top}} {
    set x [sx $name $k]
    set xg [gx $name $k2]
    set y [gy $name $side]
    set h [g $name half]
    rect m1 [expr {min($x - 0.115, $xg - $h)}] [expr {$y - 0.115}] \
        [expr {max($x + 0.115, $xg + $h)}] [expr {$y + 0.115}]
    set h [expr {[g $name w] / 2.0}]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.115}] [expr {[g $name y] - $h}] [expr {$x + 0.115}] $y
    } else {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[g $name y] + $h}]
    }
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

load rx_sum
box values 0 0 0 0

# nmos bias row
device xmb0 sky130_fd_pr__nfet_01v8 2.0 3.8 4 1 1
device xmb3 sky130_fd_pr__nfet_01v8 4.6 4.0 3.6 1 1
device xmb2 sky130_fd_pr__nfet_01v8 7.2 3.8 4 1 1
device xmb1 sky130_fd_pr__nfet_01v8 9.8 3.8 4 1 1
device xmbcn sky130_fd_pr__nfet_01v8_lvt 24.0 3.8 1 0.3 1

# lower folding sinks: ABBAABBA units of two fingers, dummy fingers at both ends
# even strips (drains and the dummy ends) carry metal1 on their lower 40% only, to keep fpn and fpp light
device xmdn sky130_fd_pr__nfet_01v8 13.1 11.3 8 1 18 1 0 {viadrn +40}

# lower cascodes and output nmos
# cascode drains and sources carry metal1 on opposite 40% ends of their strips, to keep sum light
device xmcn1 sky130_fd_pr__nfet_01v8_lvt 17.0 19.4 5 0.3 4 1 0 {viasrc -40 viadrn +40}
device xmcn2 sky130_fd_pr__nfet_01v8_lvt 20.6 19.4 5 0.3 4 1 0 {viasrc -40 viadrn +40}
device xmon sky130_fd_pr__nfet_01v8 23.2 18.225 2 0.15 1

# resistors, lengths from the schematic
resistor xrf 26.8 15.0 8.96
resistor xrcn 28.6 10.3 12.49

# upper cascodes and output pmos
device xmcp1 sky130_fd_pr__pfet_01v8_lvt 17.0 28.5 5 0.35 4 1 0 {viasrc +40 viadrn -40}
device xmcp2 sky130_fd_pr__pfet_01v8_lvt 20.6 28.5 5 0.35 4 1 0 {viasrc +40 viadrn -40}
device xmop sky130_fd_pr__pfet_01v8_lvt 23.2 28.5 4 0.35 1 0 1

# power-down series pfet of the output stage's upper leg, beside xmop
device xmoe sky130_fd_pr__pfet_01v8 26.1 28.5 4 0.15 8 0 1

# upper folding sources: ABBAABBAAB units of two fingers, dummy fingers at both ends
# even strips carry metal1 on their lower 30% only, to keep fnn and fnp light
device xmup sky130_fd_pr__pfet_01v8 16.0 40.3 15 1 22 1 0 {viadrn +30}

# pmos bias
device xmbp sky130_fd_pr__pfet_01v8 32.2 44.05 7.5 1 1
device xmb5 sky130_fd_pr__pfet_01v8 34.8 44.05 7.5 1 1
device xmrt sky130_fd_pr__pfet_01v8 34.8 34.0 7.5 1 1
device xmbcp sky130_fd_pr__pfet_01v8_lvt 32.2 30.3 1.4 1 1

# replica pair device in its own well at nrs
device xmrp sky130_fd_pr__pfet_01v8_lvt 39.6 34.0 2 0.35 1

# power-down switches: the ibias shunt beside the bias master, the sum and out pulls
# beside the output nmos, and the en inverter with the line-end pulls right of the bias lines
device xmsi sky130_fd_pr__nfet_01v8 11.3 1.5 0.42 0.15 1 0 1
device xmns sky130_fd_pr__nfet_01v8 24.25 19.6 0.42 0.15 1
device xmno sky130_fd_pr__nfet_01v8 25.35 19.6 0.42 0.15 1
device xmnc sky130_fd_pr__nfet_01v8 35.8 1.6 0.42 0.15 1
device xmin sky130_fd_pr__nfet_01v8 38.2 1.6 0.42 0.15 1
device xmpr sky130_fd_pr__pfet_01v8 35.0 8.0 0.42 0.15 1 0 1
device xmpc sky130_fd_pr__pfet_01v8 36.6 8.0 0.42 0.15 1 0 1
device xmpb sky130_fd_pr__pfet_01v8 38.2 8.0 0.42 0.15 1 0 1
device xmip sky130_fd_pr__pfet_01v8 39.8 8.0 0.42 0.15 1 0 1

# wells and guard rings
rect nwell 0 24.0 37.2 49.9
guard nsd nsc 0.3 24.3 36.9 49.6
guard psd psc 0 0 30.0 23.61
rect nwell 38.5 31.2 40.7 36.0
tap_band nsd nsc 38.9 31.6 40.3 32.01
rect nwell 34.2 6.5 40.6 10.9
tap_band nsd nsc 34.5 10.2 40.3 10.61
tap_band psd psc 30.0 0 40.5 0.41

# vss: bias sources to the ring
foreach name {xmb0 xmb3 xmb2 xmb1} {
    extend $name 1 0.2
}
strap xmdn 8.0 {0 1 3 5 7 9 11 13 15 17 18} 0.2
via1 0.205 8.0
tie xmdn 0 0
tie xmdn 18 17

# folding sinks, A = xmdn1 (fpn), B = xmdn2 (fpp)
strap xmdn 10.2 {2 8 10 16}
strap xmdn 9.1 {4 6 12 14}

# b1: sink gates, cascode drains
set yb1 [gate_bar xmdn 1 16]
via1 15.7 $yb1
hwire m2 $yb1 15.7 16.2
via2 16.2 $yb1
strap xmcn1 20.9 {1 3} 16.0
via2 16.2 20.9
strap xmcp1 27.0 {1 3} 16.0
via2 16.2 27.0
vwire m3 16.2 $yb1 27.0

# folding inputs
strap xmcn1 17.5 {0 2 4}
via2 17.3 17.5
via2 17.3 10.2
vwire m3 17.3 10.2 17.5
strap xmcn2 17.5 {0 2 4}
via2 19.5 17.5
via2 19.5 9.1
vwire m3 19.5 9.1 17.5

strap xmup 33.6 {2 8 10 16 18}
strap xmup 34.8 {4 6 12 14 20}
strap xmcp1 30.3 {0 2 4}
via2 17.3 30.3
via2 17.3 33.6
vwire m3 17.3 30.3 33.6
strap xmcp2 30.3 {0 2 4}
via2 20.3 30.3
via2 20.3 34.8
vwire m3 20.3 30.3 34.8

# sum: cascode drains, inverter gates, feedback resistor
strap xmcn2 20.9 {1 3} {} 26.9
via1 26.8 20.9
rect m1 [expr {23.2 - 0.13}] [expr {[gy xmon top] - 0.115}] [expr {23.2 + 0.13}] 21.06
via1 23.2 20.9
strap xmcp2 27.0 {1 3} {} 21.2
via2 21.0 20.9
via2 21.0 27.0
vwire m3 21.0 20.9 27.0
set ysump [gate_bar xmop 0 0 bottom]
via1 23.2 $ysump
hwire m2 $ysump 23.2 23.7
via2 23.7 $ysump
via2 23.7 20.9
vwire m3 23.7 20.9 $ysump

# out: inverter drains and the far end of xrf
via1 [sx xmon 0] 18.3
hwire m2 18.3 [sx xmon 0] 25.3
via2 25.3 18.3
via1 [sx xmop 0] 29.8
hwire m2 29.8 [sx xmop 0] 25.3
via2 25.3 29.8
via1 26.8 9.2
hwire m2 9.2 25.3 26.8
via2 25.3 9.2
vwire m3 25.3 9.2 29.8

# output nmos source and xrcn to vss
rect m1 [expr {[sx xmon 1] - 0.115}] 17.9 28.725 18.2
rect m1 28.475 18.5 28.725 23.4

# vdd: source strips to the ring
strap xmup 46.8 {0 1 3 5 7 9 11 13 15 17 19 21 22} 0.5 36.7
via1 0.505 46.8
via1 36.705 46.8
via1 [sx xmbp 1] 46.8
via1 [sx xmb5 0] 46.8
tie xmup 0 0
tie xmup 22 21
extend xmbcp 1 27.14
extend xmrt 0 27.14
strap xmoe 27.3 {0 2 4 6 8} {} 36.705
via1 [sx xmbcp 1] 27.3
via1 [sx xmrt 0] 27.3
via1 36.705 27.3

# op: output pfet source to the series pfet's drains
strap xmoe 28.6 {1 3 5 7} [sx xmop 1]
via1 [sx xmop 1] 28.6

# vbp: source gates, pmos master, mirrors
set yvbp [gate_bar xmup 1 20]
set ybias [gate_bar xmbp 0 0 top [expr {[gx xmb5 0] + [g xmb5 half]}]]
tie xmbp 0 0
via1 28.5 $yvbp
via1 32.2 $ybias
hwire m2 $yvbp 28.5 32.6
via2 32.6 $ybias
set yrt [gate_bar xmrt 0 0]
via1 34.8 $yrt
hwire m2 $yrt 32.6 34.8
via2 32.6 $yrt
via1 [sx xmb1 0] 4.2
hwire m2 4.2 [sx xmb1 0] 32.6
via2 32.6 4.2
vwire m3 32.6 4.2 $ybias

# vcp: cascode gates, diode and sink
set yvcp [gate_bar xmcp1 0 3 top [expr {[gx xmbcp 0] + [g xmbcp half]}]]
tie xmbcp 0 0
via1 31.0 $yvcp
via2 31.0 $yvcp
via1 [sx xmb2 0] 3.4
hwire m2 3.4 [sx xmb2 0] 31.0
via2 31.0 3.4
vwire m3 31.0 3.4 $yvcp

# vcn: cascode gates, diode and source
set yvcn [gate_bar xmcn1 0 3 top [expr {[gx xmcn2 3] + [g xmcn2 half]}]]
via1 21.4 $yvcn
hwire m2 $yvcn 21.4 31.8
via2 31.8 $yvcn
via1 [sx xmb5 1] 41.0
hwire m2 41.0 31.8 [sx xmb5 1]
via2 31.8 41.0
tie xmbcn 0 0
extend xmbcn 0 5.16
via1 [sx xmbcn 0] 5.0
hwire m2 5.0 [sx xmbcn 0] 31.8
via2 31.8 5.0
vwire m3 31.8 5.0 41.0

# ncr
rect m1 [expr {[sx xmbcn 1] - 0.115}] 3.3 28.725 3.6

# ibias: master diode and mirror gates
tie xmb0 0 0
set yib [gate_bar xmb0 0 0 top [expr {[gx xmb1 0] + [g xmb1 half]}]]
rect m1 [expr {[sx xmb0 0] - 0.115}] [expr {[gy xmb0] - 0.115}] [expr {[gx xmb0 0] - [g xmb0 half]}] [expr {[gy xmb0] + 0.415}]

# vref: mirror drain, replica diode
via1 [sx xmb3 0] 2.6
hwire m2 2.6 [sx xmb3 0] 33.4
via2 33.4 2.6
tie xmrp 0 0
via1 [sx xmrp 0] 34.4
hwire m2 34.4 33.4 [sx xmrp 0]
via2 33.4 34.4
vwire m3 33.4 2.6 34.4

# nrs: replica tail drain, replica source and its well
via1 [sx xmrt 1] 33.0
hwire m2 33.0 [sx xmrt 1] [sx xmrp 1]
via1 [sx xmrp 1] 33.0
extend xmrp 1 31.8

# en: gates of the line-end pfets, down to the inverter's nmos
foreach name {xmpr xmpc xmpb xmip} {
    via1 [g $name x] [gy $name bottom]
}
hwire m2 [gy xmpr bottom] [g xmpr x] [g xmip x]
rect m1 [expr {[g xmin x] - 0.145}] [gy xmin top] [expr {[g xmin x] + 0.145}] [gy xmpb bottom]

# vdd to the line-end pfets' well tap
via1 36.7 24.5
via2 36.7 24.5
vwire m3 36.7 10.4 24.5
via2 36.7 10.4
via1 36.7 10.4
foreach name {xmpr xmpc xmpb} {
    extend $name 1 10.4
}
extend xmip 0 10.4

# vss to the line-end nmos
extend xmnc 1 0.2
extend xmin 0 0.2

# line ends of vref, vcp and vbp to their pull-ups, vcn to its pull-down
foreach {name line y} {xmpr 33.4 2.6 xmpc 31.0 3.4 xmpb 32.6 4.2} {
    set x [sx $name 0]
    via1 $x 8.0
    via2 $x 8.0
    vwire m3 $x $y 8.0
    via2 $x $y
    hwire m2 $y $line $x
}
set x [sx xmnc 0]
via1 $x 1.6
via2 $x 1.6
vwire m3 $x 1.6 5.0
via2 $x 5.0
hwire m2 5.0 31.8 $x

# enb: inverter drains down one m3 line at the cell's right edge, out to every gate
set xenb [sx xmip 1]
via1 $xenb 8.0
via2 $xenb 8.0
vwire m3 $xenb 0.965 26.18
via1 [sx xmin 1] 1.6
vwire m2 [sx xmin 1] 1.6 2.2
via1 [g xmnc x] 2.2
hwire m2 2.2 [g xmnc x] $xenb
via2 $xenb 2.2

# enb to the ibias shunt, whose source joins xmb1's and whose drain meets the master's gate line
set y [expr {[gy xmsi bottom] - 0.05}]
via1 [g xmsi x] $y
hwire m2 $y [g xmsi x] $xenb
via2 $xenb $y
rect m1 10.45 1.4 [expr {[sx xmsi 0] + 0.115}] 1.6
extend xmsi 1 6.49
rect m1 10.2 5.96 [expr {[sx xmsi 1] + 0.115}] 6.49

# enb to the sum and out pulls; sum is reached on its m2 strap, out on its m3 line
extend xmns 1 18.1
extend xmno 0 18.1
rect m1 [expr {[g xmns x] - 0.145}] [expr {[gy xmns top] - 0.115}] 25.95 [expr {[gy xmns top] + 0.115}]
via1 25.8 20.2
hwire m2 20.2 25.8 $xenb
via2 $xenb 20.2
via1 [sx xmns 0] 19.6
vwire m2 [sx xmns 0] 19.6 20.9
rect m2 23.54 20.7 [expr {[sx xmns 0] + 0.15}] 21.1
via1 [sx xmno 1] 19.6
via2 25.3 19.6
hwire m2 19.6 25.3 [sx xmno 1]

# enb to the series pfet, whose gate contacts alternate between its two sides
set yb [gy xmoe bottom]
set yt [gy xmoe top]
set xr [expr {[sx xmoe 8] + 0.43}]
rect m1 [expr {[gx xmoe 0] - 0.145}] [expr {$yb - 0.115}] [expr {$xr + 0.15}] [expr {$yb + 0.115}]
rect m1 [expr {[gx xmoe 1] - 0.145}] [expr {$yt - 0.115}] [expr {$xr + 0.15}] [expr {$yt + 0.115}]
vwire m1 $xr $yb $yt
via1 $xr $yb
hwire m2 $yb $xr $xenb
via2 $xenb $yb

# ports
label_port vdd m1 18.0 49.4
label_port vss m1 15.0 0.2
label_port fnn m2 10.0 33.6
label_port fnp m2 10.0 34.8
label_port fpn m2 10.0 10.2
label_port fpp m2 10.0 9.1
label_port out m3 25.3 12.0
label_port ibias m1 6.0 [expr {$yib + 0.1}]
label_port vbp m3 32.6 15.0
label_port vref m3 33.4 15.0
label_port en m2 36.0 [gy xmpr bottom]

select top cell
gds write rx_sum
quit -noprompt
