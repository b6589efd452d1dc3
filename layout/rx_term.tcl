drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# both segments side by side in one p-tap ring, inp at the top ends and inn at the bottom
load rx_term
box values 0 0 0 0
set params [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    {l 2.25 nx 2 guard 1 viagl 100 viagr 100 viagt 0 viagb 0}]
sky130::sky130_fd_pr__res_high_po_5p73_draw $params

# ends joined across the gap and taken out over the ring
foreach side {1 -1} {
    rect m1 -0.26 [expr {$side * 1.1}] 0.26 [expr {$side * 3.145}]
    rect m1 -1.0 [expr {$side * 3.0}] 1.0 [expr {$side * 4.035}]
}

label_port inp m1 -1.0 3.8 1.0 4.035
label_port inn m1 -1.0 -4.035 1.0 -3.8
label_port vss m1 -6.62 -1.0 -6.45 1.0

select top cell
gds write rx_term
quit -noprompt
