* onda-rail folded summing stage and bias master
.subckt rx_sum fnp fnn fpp fpn out ibias en vbp vref vdd vss

* master diode
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the bench

* nmos bias mirrors
xmb1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the pmos master
xmb2 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the upper cascode diode
xmb3 vref ibias vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=1 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 9 uA, 10% under the replica tail, which then sits just out of saturation

* pmos master
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.18 as=2.18 pd=15.6 ps=15.6 $ unit of the tail and folding sources
xmb5 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.18 as=2.18 pd=15.6 ps=15.6 $ 10 uA into the lower cascode diode

* cascode gate bias
xmbcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ strong inversion leaves 0.21 to 0.26 V across each upper source at 1.62 V
xmbcn vcn vcn ncr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same current density as xmcn1, so the lower folding nodes sit at the drop across xrcn
* the drawn resistors extract as the 0.35 um model, which gives about 10% more than the generic one at the
* same length; the lengths are set so that both models give the generic 14 um and 10 um values at tt
xrcn ncr vss vss sky130_fd_pr__res_high_po_0p35 l=12.49 $ 14.6 kohm, about 0.17 V at 10 uA: low enough for the pmos pair at 0.1 V, fast pmos and 85 C

* switch reference
* replica of the tail and of one pair device; vref follows the tail's loss of headroom over corners
xmrt nrs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=1 ad=2.18 as=2.18 pd=15.6 ps=15.6 $ one tail unit
xmrp vref vref nrs nrs sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/50 of the switch, well at its source

* upper folding sources
xmup1 fnn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=10 ad=21.8 as=26.1 pd=154 ps=184 $ 200 uA: the sinks keep 140 uA with the whole tail on the nmos pair; 150 um2: 1.1 mV of offset sigma each
xmup2 fnp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=10 ad=21.8 as=26.1 pd=154 ps=184 $ as xmup1

* upper cascodes
xmcp1 b1 vcp fnn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ low threshold for headroom at 1.62 V
xmcp2 sum vcp fnp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ as xmcp1

* lower folding mirror, diode side at b1
xmdn1 fpn b1 vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 $ 64 um2 and l = 1 um: 1.2 mV of offset sigma each at 0.2 V
xmdn2 fpp b1 vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 $ as xmdn1

* lower cascodes
xmcn1 b1 vcn fpn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ carries up to 260 uA; 6 um2 holds it to 0.8 mV of offset sigma
xmcn2 sum vcn fpp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ as xmcn1

* transimpedance feedback
* sum rests at the output stage's own trip point, so rx_buf (a scaled copy) sees no systematic offset
xrf sum out vss sky130_fd_pr__res_high_po_0p35 l=8.96 $ about 10 kohm (10.7 at tt): a gain of 10 ahead of the inverter offsets, loop crossover near 0.85 GHz at tt

* class-ab output stage
xmoe op enb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ opens the upper leg with en low; 32 um moves the trip point by 2.5 to 6 mV and rx_buf's copy with it
xmop out sum op vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold: both devices conduct at 1.62 V, ss
xmon out sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip point near 0.95 V at tt with xmop

* power-down
* with en low every bias line is parked at its off rail, and sum and out both sit at vss,
* so xrf carries nothing; the reference keeps flowing and goes to vss through xmsi
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsi ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ takes the 10 uA at about 20 mV, far below the mirrors' threshold
xmpb vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nothing fights it once ibias is off
xmpc vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpr vref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnc vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmns sum enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmno out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends rx_sum
