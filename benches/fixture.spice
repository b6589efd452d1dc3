* one input leg, source resistance, bond wire and pad
.subckt pad_leg source pin
rsource source wire 50
lbond wire pin 2n
cpad pin 0 0.5p
.ends pad_leg

* leg drivers from the normalised stimulus
.subckt leg_driver ncm namp ndiff srcp srcn
bplus srcp 0 v = v(ncm) + 0.5*v(namp)*v(ndiff)
bminus srcn 0 v = v(ncm) - 0.5*v(namp)*v(ndiff)
.ends leg_driver

* bias reference
.subckt bias_source vdd ibias
ireference vdd ibias dc 10u
.ends bias_source

* flip-flop clock through a kit buffer on the bench supply
* set high=0 to hold the clock low where only rxo is measured
.subckt clock_path clk vbench period=2.5n delay=0 high={vdd}
vclock raw 0 pulse(0 {high} {delay} 100p 100p {period/2-100p} {period})
xbuffer raw 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_1
.ends clock_path

* dout load on the bench supply
.subckt dout_load dout vbench
xload dout 0 0 vbench vbench open sky130_fd_sc_hd__inv_2
.ends dout_load

* transmitter output leg, pad at the pin and bond wire out
.subckt tx_leg pin far
cpad pin 0 0.5p
lbond pin far 2n
.ends tx_leg

* loopback leg: transmitter pad and bond wire, 0.3 ns of 50 ohm board line, lane bond wire and pad
* the line is ltra with no loss, which gave the lane's pins within 1 mV of the lossless tline
* element in an extracted loopback run at ss_cold, in half the run time
.subckt loop_leg tx rx
xtx tx near tx_leg
oline near 0 line 0 board
lbond line rx 2n
cpad rx 0 0.5p
.model board ltra r=0 g=0 l=375n c=150p len=0.04
.ends loop_leg

* transmitter data through 50 ohm and a kit buffer on the bench supply, from a 0 to 1 stimulus
.subckt data_path ndata din vbench
bdata source 0 v = v(vbench) * v(ndata)
rsource source raw 50
xbuffer raw 0 0 vbench vbench din sky130_fd_sc_hd__clkbuf_1
.ends data_path
