* onda-rail transmitter pre-driver
.subckt tx_pre d a ab vdd vss

* complement of d
xip inverted d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges, about 2 fF on the flip-flop's q
xin inverted d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xip

* first stage
xa1p firsta inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xip
xa1n firsta inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xin
xb1p firstb d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xa1p
xb1n firstb d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xa1n

* first stage cross-coupling
* the path to a has one more inverter than the path to ab; without this pair the crossing
* differs by 0.18 V between rising and falling data at tt
xa1xp firsta firstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than the stage it joins, so the stage still flips it
xa1xn firsta firstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xa1xp
xb1xp firstb firsta vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xa1xp
xb1xn firstb firsta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xa1xp

* second stage
xa2p seconda firsta vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fan-out of 8 into the output stage; its edges are part of the crossing, so it is sized with that stage
xa2n seconda firsta vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xa2p
xb2p secondb firstb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xa2p
xb2n secondb firstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa2n

* second stage cross-coupling
xa2xp seconda secondb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ removes the skew left after the first stage; at 0.42 um the drawn wiring split the crossing by 0.1 V
xa2xn seconda secondb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xa2xp
xb2xp secondb seconda vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xa2xp
xb2xn secondb seconda vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xa2xp

* output stages
* each output's pull-down turns on later than the other output's pull-up, which puts the crossing
* of a and ab near 1.2 V, where both upper switches still carry the source current. Part of each
* pull-down is driven through a low-threshold follower with its gate at vdd, so it turns on later
* at a low supply and the crossing stays within 1.09 to 1.33 V over the five corners
xa3p a seconda vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 83 ps from 20% to 80% at tt into the two switch gates (about 140 fF) and 15 fF of wire
xa3n a seconda vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ direct part of the pull-down; with xa3q, 85 ps from 80% to 20% at tt
xa3f pulla vdd seconda vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only charges the gate of xa3q
xa3q a pulla vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ followed part of the pull-down, a little more than half of it
xb3p ab secondb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ same as xa3p
xb3n ab secondb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ same as xa3n
xb3f pullb vdd secondb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xa3f
xb3q ab pullb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as xa3q

.ends tx_pre
