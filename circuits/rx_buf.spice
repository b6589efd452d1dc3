.subckt rx_buf in out vdd vss

* input inverter
* a copy of the rx_sum output stage, so its trip point follows the level that stage rests at
xp1e p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ rx_sum's power-down series pfet, held on
xp1 mid in p1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmop in rx_sum
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmon in rx_sum

* output inverter
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ three times the nfet for equal rise and fall into d
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives dfxtp_1 d and about 5 fF of wire in 90 ps

.ends rx_buf
