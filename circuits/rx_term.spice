.subckt rx_term inp inn vss
xr1 inp inn vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ 200 ohm with 68 ohm of end resistance; 2.25 um gives 100.1 ohm for the pair at tt. The 5p73 model is the one magic extracts for this width
xr2 inp inn vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ in parallel with xr1 for 100 ohm
.ends rx_term
