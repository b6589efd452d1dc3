.subckt rx_term inp inn vss
* two wide segments in parallel keep the head resistance low
xr1 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr2 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
.ends rx_term
