* onda-rail transmitter driver
.subckt tx_drv a ab outp outn ibias vcmref lo en vdd vss

* en and lo inverters
xmei enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum size
xmen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmei

xmli lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum size
xmln lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmli

* nmos bias master
xmk0 ibias ibias nb0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at ibias: xmb0 and xmb1 see the same drain voltage, so the 5:4 ratio holds
xmb0 nb0 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the bench; 16 um2 a finger, since this mirror sets most of the swing's mismatch
xmk1 vcp ibias nb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmk0
xmb1 nb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12.5 uA, one source finger

* pmos reference, wide-swing cascode
* the drop across xrc holds the cascode gates a fixed step below vbp, so the source
* fingers keep their drain voltage as their threshold moves with temperature
xmrm nrm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1.75 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ one source finger
xrc vbp vcp vss sky130_fd_pr__res_high_po_0p35 l=17.45 $ 20 kohm: 0.25 V at 12.5 uA leaves the source fingers about 0.2 V above their saturation voltage
xmrc vbp vcp nrm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two fingers at half density make up for the low drain voltage of this cascode, so the source fingers copy the reference within 1.2%

* current source, 160 fingers of 12.5 uA
* the fingers are written as single-finger devices with m because the kit's corner
* threshold shift follows the instance width, so that they match the replica's fingers
xmsa nsa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1.75 nf=1 m=40 mult=40 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 0.5 mA, always on; w/l 2 at 6.1 um2 a finger halves the replica's current error against w/l 16 of the same area, and vsg reaches 1.1 V at sf_cold with the bias cascode still saturated
xmca top vcp nsa vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 m=10 mult=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one finger for four source fingers; shortest low-threshold length, since the long source fingers make the cascode's mismatch negligible
xmsb nsb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1.75 nf=1 m=120 mult=120 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1.5 mA, steered to vss with lo
xmcb topb vcp nsb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 m=30 mult=30 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmca

* lo steers the switched fingers' current to vss at their cascode drains, so the
* source, its gates and the cascode lines keep their levels in both modes
xmst topb lob top vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ its drop at 1.5 mA only lowers the switched cascodes' drain voltage
xmsd topb lo vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.5 mA with lo

* bridge
xmup top a outp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ shared size with the pre-driver
xmdn outn a bot vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ as xmup
xmun top ab outn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ as xmup
xmdp outp ab bot vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ as xmup

* bottom device, in triode as a resistor that the loop sets
xmba bot vg vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.7 nf=1 m=40 mult=40 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ alone with lo; w/l 0.9 lifts vg with lo, so the part stays in triode at 0.17 V at ff_cold and the lo-mode plant gain stays low; 2.6 um2 a finger
xmbb bot vgx vss vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.4 nf=1 m=40 mult=40 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ off with lo; w/l 16 keeps vg under 1.1 V at ss_hot once the return path's wiring is counted, and 2.6 um2 a finger for the replica's match

* bottom gates of the fingers that lo turns off
xmgn vgx lob vg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold and wide: in series with the gates of xmbb and xmrbb inside the loop
xmgp vgx lo vg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ as xmgn
xmgd vgx lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vgx at vss with lo

* replica, 1/40 of the bridge, or 1/10 with lo
xmrs rsa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1.75 nf=1 m=4 mult=4 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four source fingers in both modes: 50 uA against 2 mA, or against 0.5 mA with lo
xmrk rtop vcp rsa vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one finger of xmca
xmru rtop vdd rhi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1/40 of a switch; its drop is outside the sensed path
xrrh rhi mid vss sky130_fd_pr__res_high_po_1p41 l=7.56 $ 2 kohm, head included
xrl4 mid tap3 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ four 500 ohm segments make the lower 2 kohm, and lo taps the lowest; 2.85 um wide for matching
xrl3 tap3 tap2 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ as xrl4
xrl2 tap2 tap1 vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ as xrl4
xrl1 tap1 rlo vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ as xrl4
xmrd rlo vdd rbot vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 1/40 of a switch; 1.6 um makes up for the narrow finger's higher threshold
xmre rlo lo rbot vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 m=3 mult=3 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ with lo, three more fingers of xmrd
xmrba rbot vg vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.7 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one finger of xmba
xmrbb rbot vgx vss vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.4 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ one finger of xmbb
xmrbz rbot vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.4 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ held off: it shares xmrbb's drain strip in the middle of the xmbb row
xmrbc rbot vgl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.7 nf=1 m=3 mult=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ with lo, three more fingers of xmba

* replica gates that only lo turns on
xmhn vgl lo vg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the gates of xmrbc inside the loop
xmhp vgl lob vg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmhn
xmhd vgl lob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vgl at vss without lo

* amplifier input, the midpoint or with lo the lowest tap
xmtf sense lob mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no dc current, so its resistance adds no error
xmtl sense lo tap1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmtf

* error amplifier, folded cascode
xmat tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.75 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 16 uA: each side of the pair takes 8 uA of its 13.5 uA folding sink
xmap fp sense tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ low threshold and own well at the tail for headroom at 0.2 V; 120 um2 against the kit's large pmos threshold mismatch, w/l 30 for gm
xmam fm vcmref tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ as xmap
xmsp fp ibias vss vss sky130_fd_pr__nfet_01v8 w=19.6 l=4 nf=4 ad=2.842 as=4.263 pd=20.76 ps=31.14 $ 13.5 uA: w/l 4.9 against xmb0's 4 at the same length
xmsm fm ibias vss vss sky130_fd_pr__nfet_01v8 w=19.6 l=4 nf=4 ad=2.842 as=4.263 pd=20.76 ps=31.14 $ as xmsp
xmkp nl vcn fp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the folding nodes at 0.22 to 0.33 V, under the pair's drain limit at fs_hot
xmkm vg vcn fm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmkp
xmlp nl nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ w/l 1: a quarter of the pair's gm, so the mirror adds little offset, and vg still reaches 1 V at ss_hot
xmlm vg nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xmlp

* cascode gate bias
xmnb vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.75 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about 2.4 uA into xmnd
xmnd vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ weak diode: vcn near 0.9 V

* power-down: reference to vss, source gates to vdd, bottom gates to vss
xmoi ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the 10 uA reference
xmov vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source, replica source and amplifier tail off
xmog vg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgx and vgl follow through their gate switches or pulls

* compensation
xcc vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF with the bottom gates sets the dominant pole at vg

.ends tx_drv
