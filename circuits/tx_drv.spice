* onda-rail transmitter driver
.subckt tx_drv a ab outp outn ibias vcmref lo vdd vss

* lo inverter
xmli lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum size
xmln lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmli

* nmos bias master
xmk0 ibias ibias nb0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at ibias: xmb0 and xmb1 see the same drain voltage, so the 5:4 ratio holds
xmb0 nb0 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA from the bench; l = 2 um for matching
xmk1 vcp ibias nb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmk0
xmb1 nb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12.5 uA, one source finger

* pmos reference, wide-swing cascode
* the drop across xrc holds the cascode gates a fixed step below vbp, so the source
* fingers keep their drain voltage as their threshold moves with temperature
xmrm nrm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one source finger
xrc vbp vcp vss sky130_fd_pr__res_high_po_0p35 l=17.45 $ 20 kohm: 0.25 V at 12.5 uA leaves about 0.2 V across the source fingers
xmrc vbp vcp nrm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two fingers at half density make up for the low drain voltage of this cascode, so the source fingers copy the reference within 4%

* gates of the source fingers that lo turns off
* the mirror gates are switched as well as the cascode gates, since the off cascodes
* alone leak about 5% of the low-swing current at fs and 85 C
xmyn vbx lob vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate line only, no dc current
xmyp vbx lo vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmyn
xmyu vbx lob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmyn
xmxn vcx lob vcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmyn
xmxp vcx lo vcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmxn
xmxu vcx lob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmxn

* current source, 160 fingers of 12.5 uA
* the fingers are written as single-finger devices with m because the kit's corner
* threshold shift follows the instance width, so that they match the replica's fingers
xmsa nsa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 m=40 mult=40 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 mA, always on; 16 squares a finger keep vsg near 0.8 V at sf_cold
xmca top vcp nsa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 m=40 mult=40 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmsa
xmsb nsb vbx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 m=120 mult=120 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.5 mA, off with lo
xmcb top vcx nsb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 m=120 mult=120 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmsb

* bridge
xmup top a outp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ shared size with the pre-driver
xmdn outn a bot vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ as xmup
xmun top ab outn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ as xmup
xmdp outp ab bot vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ as xmup

* bottom device, in triode as a resistor that the loop sets
xmba bot vg vss vss sky130_fd_pr__nfet_01v8_lvt w=1.28 l=1 nf=1 m=40 mult=40 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ alone with lo, l = 1 um keeps it in triode at 0.17 V; 1.3 um2 a finger for matching
xmbb bot vgx vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.45 nf=1 m=40 mult=40 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ off with lo; 192 um at l = 0.45 um holds vg near 1 V at ss_hot and gives the replica finger 2.2 um2

* bottom gates of the fingers that lo turns off
xmgn vgx lob vg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold and wide: in series with the gates of xmbb and xmrbb inside the loop
xmgp vgx lo vg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmgn
xmgd vgx lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vgx at vss with lo

* replica at 1/40
xmrsa rsa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one source finger
xmrca rtop vcp rsa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one cascode finger
xmrsb rsb vbx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three source fingers, off with lo
xmrcb rtop vcx rsb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmrsb
xmru rtop vdd rhi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1/40 of a switch
xrrh rhi mid vss sky130_fd_pr__res_high_po_1p41 l=7.56 $ 2 kohm, head included
xrrl mid rlo vss sky130_fd_pr__res_high_po_1p41 l=7.56 $ as xrrh
xmrd rlo vdd rbot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1/40 of a switch
xmrba rbot vg vss vss sky130_fd_pr__nfet_01v8_lvt w=1.28 l=1 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ one finger of xmba
xmrbb rbot vgx vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.45 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ one finger of xmbb

* error amplifier, folded cascode
xmat tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a source finger: 9 to 11 uA, so each side takes about half of its 10 uA folding sink
xmap fp mid tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold and own well at the tail for headroom at 0.2 V; 32 um2 against the kit's large pmos threshold mismatch
xmam fm vcmref tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmap
xmsp fp ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 10 uA, 4 squares as xmb0
xmsm fm ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as xmsp
xmkp nl vcn fp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the folding nodes near 0.4 V
xmkm vg vcn fm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmkp
xmlp nl nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 keeps the mirror pole, which only the midpoint path sees, clear of the crossover; w/l 4 keeps vg in range at ss_hot
xmlm vg nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmlp

* cascode gate bias
xmnb vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 uA into xmnd
xmnd vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode: vcn near 1.1 V, about 0.4 V across the folding sinks

* compensation
xcc vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF with the bottom gates sets the dominant pole at vg

.ends tx_drv
