* onda-rail folded summing stage and bias master
.subckt rx_sum fnp fnn fpp fpn out ibias vbp vref vdd vss

* master diode
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the bench

* nmos bias mirrors
xmb1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the pmos master
xmb2 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the upper cascode diode
xmb3 vref ibias vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=1 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 9 uA, 10% under the replica tail, which then sits just out of saturation

* pmos master
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.18 as=2.18 pd=15.6 ps=15.6 $ unit of the tail and folding sources
xmb5 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.18 as=2.18 pd=15.6 ps=15.6 $ 10 uA into the lower cascode diode

* cascode gate diodes
xmbcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ strong inversion leaves about 0.3 V across each upper source
xmbcn vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=2 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ leaves about 0.25 V across each lower sink

* switch reference
* replica of the tail and of one pair device; vref follows the tail's loss of headroom over corners
xmrt nrs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.18 as=2.18 pd=15.6 ps=15.6 $ one tail unit
xmrp vref vref nrs nrs sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/50 of the switch, well at its source

* upper folding sources
xmup1 fnn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=103 ps=123 $ 133 uA, never below the full nmos tail; 100 um2 for 1.2 mV sigma
xmup2 fnp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=103 ps=123 $ as xmup1

* upper cascodes
xmcp1 b1 vcp fnn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ low threshold for headroom at 1.62 V
xmcp2 sum vcp fnp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ as xmcp1

* lower folding mirror, diode side at b1
xmdn1 fpn b1 vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 $ 64 um2 and l = 1 um for 1.3 mV sigma
xmdn2 fpp b1 vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 $ as xmdn1

* lower cascodes
xmcn1 b1 vcn fpn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2 $ carries up to 250 uA
xmcn2 sum vcn fpp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2 $ as xmcn1

* load inverter
* diode connected, so sum rests at the trip point of the output stage, which is its copy
xmlp sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold: both devices conduct at 1.62 V, ss
xmln sum sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets with xmlp about 2.5 kohm on sum

* class-ab output stage
xmop out sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmlp
xmon out sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xmln

* wire estimates
cw1 sum vss 5f
cw2 b1 vss 10f
cw3 out vss 3f
.ends rx_sum
