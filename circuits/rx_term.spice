.subckt rx_term inp inn vss
xr1 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ 200 ohm; the wide segment keeps the head resistance to 60 ohm
xr2 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ in parallel with xr1 for 100 ohm
.ends rx_term
