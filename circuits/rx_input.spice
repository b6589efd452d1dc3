* onda-rail complementary input stage
.subckt rx_input inp inn fnp fnn fpp fpn vbp vref vdd vss

* the layout's end dummies have drain, gate and source on csp or csn, so lvs drops them

* pmos pair, own well at csp
xmp1 fpp inp csp csp sky130_fd_pr__pfet_01v8_lvt w=168 l=0.5 nf=12 ad=24.4 as=24.4 pd=171 ps=171 $ 84 um2: 1.2 mV of offset sigma each; w/l 336 holds 60 uA near weak inversion
xmp2 fpn inn csp csp sky130_fd_pr__pfet_01v8_lvt w=168 l=0.5 nf=12 ad=24.4 as=24.4 pd=171 ps=171 $ as xmp1

* pmos tail
xmpt csp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=10 ad=13 as=15.7 pd=92.9 ps=111 $ 12 units of the bias master, 120 uA

* current switch
* its well is tied to csp like the pair's, so it tracks the replica that sets vref
xmsw nsw vref csp csp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=103 ps=123 $ 50x the replica: takes the whole tail before the tail compresses

* steered current to the nmos tail
xmnd nsw nsw vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ w/l 40 keeps the tail saturated down to about 0.12 V
xmnt csn nsw vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ 1:1 with xmnd

* nmos pair
xmn1 fnp inp csn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.25 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ 16 um2: 1.3 mV of offset sigma each; w/l 256 for weak inversion
xmn2 fnn inn csn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.25 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ as xmn1
.ends rx_input
