drc off

proc device {cell type params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um $y1] [um [expr {max($x1, $x2)}]] [um $y2]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# horizontal m2 line, 0.4 um tall
proc line {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# vertical m3 line with a via2 at each y it meets
proc riser {x ys} {
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {via2 $x $y}
}

proc place {cell x y {orient ""}} {
    load rx_input_draw -silent
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# pmos pair row: dummy, six two-finger units, dummy (pitch 0.79)
# each dummy's gate goes to its end strip, which is csp
device rx_input_pmos_row sky130_fd_pr__pfet_01v8_lvt {w 14 l 0.5 nf 14 topc 1 botc 0}
foreach side {-1 1} {
    rect li [expr {$side * 5.615}] 6.84 [expr {$side * 5.445}] 7.225
    rect li [expr {$side * 5.615}] 7.055 [expr {$side * 4.885}] 7.225
}

# well ring to the end strips
foreach side {-1 1} {
    rect li [expr {$side * 6.1}] -0.5 [expr {$side * 5.5}] 0.5
}

# nmos pair row: dummy, four two-finger units, dummy (pitch 0.54)
# l = 0.25 puts the gate contacts on alternate sides, so poly joins each
# unit's fingers at the top and both sides stay reachable
device rx_input_nmos_row sky130_fd_pr__nfet_01v8_lvt {w 8 l 0.25 nf 10}
foreach k {1 2 3 4} {
    set left [expr {(2 * $k - 5.5) * 0.54}]
    rect poly [expr {$left - 0.165}] 4.13 [expr {$left + 0.665}] 4.44
}
rect m1 -2.815 -4.39 -2.045 -3.9
rect m1 2.045 3.9 2.815 4.39

# the bottom contacts stay unused and need their metal area
foreach k {1 2 3 4} {
    set right [expr {(2 * $k - 4.5) * 0.54}]
    rect m1 [expr {$right - 0.145}] -4.55 [expr {$right + 0.145}] -4.16
}

# current switch, gates joined
device rx_input_switch sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 nf 10 topc 1 botc 0}
rect m1 -3.035 5.025 3.035 5.255

# well ring to the end strips
foreach side {-1 1} {
    rect li [expr {$side * 3.77}] -0.5 [expr {$side * 3.2}] 0.5
}

# pmos tail
device rx_input_tail sky130_fd_pr__pfet_01v8 {w 9 l 1 nf 10 topc 1 botc 0}
rect m1 -6.285 4.525 6.285 4.755
foreach side {-1 1} {
    rect li [expr {$side * 7.02}] -0.5 [expr {$side * 6.45}] 0.5
}

# nmos mirror, units xmnd xmnt xmnt xmnd; gate bar tied down to the xmnd drains
device rx_input_mirror sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 8 topc 1 botc 0}
rect m1 -4.995 5.005 4.995 5.4
foreach side {-1 1} {
    rect m1 [expr {$side * 3.87 - 0.115}] 4.8 [expr {$side * 3.87 + 0.115}] 5.1
    rect li [expr {$side * 5.73}] -0.5 [expr {$side * 5.16}] 0.5
}

# placement
set pmos_y1 0.0
set pmos_y2 15.88
set switch_x 10.5
set switch_y -1.0
set tail_x 15.0
set tail_y 17.5
set nmos_x -3.0
set nmos_ya -24.9
set nmos_yb -14.5
set mirror_x 6.57
set mirror_y -14.5

place rx_input_pmos_row 0 $pmos_y1
place rx_input_pmos_row 0 $pmos_y2 v
place rx_input_switch $switch_x $switch_y
place rx_input_tail $tail_x $tail_y
place rx_input_nmos_row $nmos_x $nmos_ya
place rx_input_nmos_row $nmos_x $nmos_yb v
place rx_input_mirror $mirror_x $mirror_y

load rx_input_draw

# one n-well at csp for the pair and the switch
rect nwell -6.365 7.9 6.365 7.98
rect nwell 6.3 [expr {$switch_y - 5.92}] 6.5 [expr {$switch_y + 5.92}]

# net lines of the pmos pair
set inp_p 7.665
set inn_p 8.215
set csp_1 -3.0
set csp_2 21.38
array set pmos_line {
    1,fpp 5.5 1,fpn 4.5 1,csp -3.0
    2,fpp 10.38 2,fpn 11.38 2,csp 21.38
}
line $inp_p -7.2 4.6
line $inn_p -8.0 4.6
line $pmos_line(1,fpp) -4.2 5.3
line $pmos_line(2,fpp) -4.2 5.3
line $pmos_line(1,fpn) -4.2 6.1
line $pmos_line(2,fpn) -4.2 6.1
line $csp_1 -5.8 13.9
line $csp_2 -5.8 21.7

# pmos pair units, bottom row BAABBA, top row ABBAAB
# the bottom row reaches the gate lines from each unit's left finger,
# the top row from its right finger, so the stubs never meet
set pattern(1) {B A A B B A}
set pattern(2) {A B B A A B}
foreach row {1 2} {
    for {set k 1} {$k <= 6} {incr k} {
        set unit [lindex $pattern($row) [expr {$k - 1}]]
        set left [expr {(2 * $k - 7.5) * 0.79}]
        set right [expr {$left + 0.79}]
        set drain [expr {$left + 0.395}]
        if {$unit eq "A"} {
            set gate $inp_p
            set net fpp
        } else {
            set gate $inn_p
            set net fpn
        }
        if {$row == 1} {
            rect m1 [expr {$left - 0.23}] 7.025 [expr {$right + 0.23}] 7.255
            rect m1 [expr {$left - 0.18}] 7.025 [expr {$left + 0.18}] [expr {$gate + 0.13}]
            via1 $left $gate
        } else {
            rect m1 [expr {$left - 0.23}] 8.625 [expr {$right + 0.23}] 8.855
            rect m1 [expr {$right - 0.18}] [expr {$gate - 0.13}] [expr {$right + 0.18}] 8.855
            via1 $right $gate
        }
        via1 $drain $pmos_line($row,$net)
    }
    foreach j {0 1 3 5 7 9 11 13 14} {
        via1 [expr {($j - 7) * 0.79}] $pmos_line($row,csp)
    }
}
riser 5.0 [list $pmos_line(1,fpp) $pmos_line(2,fpp)]
riser 5.8 [list $pmos_line(1,fpn) $pmos_line(2,fpn)]
riser 6.6 [list $csp_1 $csp_2]

# switch: sources on csp, drains on nsw down to the mirror gate bar
set nsw_y -5.5
line $nsw_y [expr {$switch_x - 2.8}] [expr {$switch_x + 2.8}]
for {set j 0} {$j <= 10} {incr j} {
    set x [expr {$switch_x + ($j - 5) * 0.64}]
    if {$j % 2 == 0} {
        via1 $x $csp_1
    } else {
        via1 $x $nsw_y
    }
}
set bar_y [expr {$mirror_y + 5.27}]
rect m2 [expr {$switch_x - 0.2}] [expr {$bar_y - 0.18}] [expr {$switch_x + 0.2}] [expr {$nsw_y + 0.2}]
via1 $switch_x $bar_y

# tail: sources on vdd, drains on csp
set vdd_y [expr {$tail_y - 3.0}]
line $vdd_y [expr {$tail_x - 6.65}] [expr {$tail_x + 6.65}]
for {set j 0} {$j <= 10} {incr j} {
    set x [expr {$tail_x + ($j - 5) * 1.29}]
    if {$j % 2 == 0} {
        via1 $x $vdd_y
    } else {
        via1 $x $csp_2
    }
}

# net lines of the nmos pair
set inp_n1 -20.25
set inn_n -19.7
set inp_n2 -19.15
array set nmos_line {
    a,fnp -21.9 a,fnn -22.9 a,csn -27.4
    b,fnp -17.5 b,fnn -16.5 b,csn -12.0
}
line $inp_n1 -7.2 -1.45
line $inn_n -8.0 -1.45
line $inp_n2 -7.2 -1.45
foreach row {a b} {
    line $nmos_line($row,fnp) -5.3 -0.4
    line $nmos_line($row,fnn) -5.3 0.4
}
line $nmos_line(a,csn) -5.4 1.2
line $nmos_line(b,csn) -5.4 [expr {$mirror_x + 1.5}]

# nmos pair units, bottom row BAAB, top row ABBA
# gate lines bottom to top: inp, inn, inp
set pattern(a) {B A A B}
set pattern(b) {A B B A}
foreach row {a b} {
    for {set k 1} {$k <= 4} {incr k} {
        set unit [lindex $pattern($row) [expr {$k - 1}]]
        set left [expr {$nmos_x + (2 * $k - 5.5) * 0.54}]
        set drain [expr {$left + 0.27}]
        if {$unit eq "A"} {
            set net fnp
            set gate [expr {$row eq "a" ? $inp_n1 : $inp_n2}]
        } else {
            set net fnn
            set gate $inn_n
        }
        if {$row eq "a"} {
            rect m1 [expr {$left - 0.18}] [expr {$nmos_ya + 4.16}] [expr {$left + 0.18}] [expr {$gate + 0.13}]
        } else {
            rect m1 [expr {$left - 0.18}] [expr {$gate - 0.13}] [expr {$left + 0.18}] [expr {$nmos_yb - 4.16}]
        }
        via1 $left $gate
        via1 $drain $nmos_line($row,$net)
    }
    foreach j {1 3 5 7 9} {
        via1 [expr {$nmos_x + ($j - 5) * 0.54}] $nmos_line($row,csn)
    }
}
riser -0.6 [list $nmos_line(a,fnp) $nmos_line(b,fnp)]
riser 0.2 [list $nmos_line(a,fnn) $nmos_line(b,fnn)]
riser 1.0 [list $nmos_line(a,csn) $nmos_line(b,csn)]

# inputs down to the nmos pair
riser -7.0 [list $inp_p $inp_n1 $inp_n2]
riser -7.8 [list $inn_p $inn_n]

# mirror: sources on vss, xmnt drains on csn
set vss_y [expr {$mirror_y - 3.5}]
line $vss_y [expr {$mirror_x - 5.36}] [expr {$mirror_x + 5.36}]
foreach j {0 2 4 6 8} {
    via1 [expr {$mirror_x + ($j - 4) * 1.29}] $vss_y
}
foreach j {3 5} {
    via1 [expr {$mirror_x + ($j - 4) * 1.29}] $nmos_line(b,csn)
}

# p-tap rings of the nmos group joined in li
rect li [expr {$nmos_x + 3.185}] -20.2 [expr {$mirror_x - 5.645}] -9.8

# ports
pin inp m3 -7.2 -10.0 -6.8 -9.0
pin inn m3 -8.0 -10.0 -7.6 -9.0
pin fpp m3 4.8 8.0 5.2 8.4
pin fpn m3 5.6 8.0 6.0 8.4
pin fnp m3 -0.8 -19.9 -0.4 -19.5
pin fnn m3 0.0 -19.9 0.4 -19.5
pin vref m1 [expr {$switch_x - 1.0}] [expr {$switch_y + 5.025}] [expr {$switch_x + 1.0}] [expr {$switch_y + 5.255}]
pin vbp m1 [expr {$tail_x - 1.0}] [expr {$tail_y + 4.525}] [expr {$tail_x + 1.0}] [expr {$tail_y + 4.755}]
pin vdd m2 [expr {$tail_x - 1.0}] [expr {$vdd_y - 0.2}] [expr {$tail_x + 1.0}] [expr {$vdd_y + 0.2}]
pin vss m2 [expr {$mirror_x - 1.0}] [expr {$vss_y - 0.2}] [expr {$mirror_x + 1.0}] [expr {$vss_y + 0.2}]

flatten rx_input
load rx_input
gds write rx_input
quit -noprompt
