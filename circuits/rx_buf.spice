.subckt rx_buf in out vdd vss

* input inverter
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ three times the nfet puts the trip point at 0.90 V (tt)
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small gate load on the class-AB output
cmid mid vss 1f $ wire estimate, inverter to inverter

* output inverter
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ matches the nfet for equal rise and fall into d
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives dfxtp_1 d and about 5 fF of wire in 90 ps

.ends rx_buf
