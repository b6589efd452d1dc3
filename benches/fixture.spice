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

* one tenth of the board line, 30 ps of 50 ohm
.subckt line_section near far
lline near far 1.5n
cline far 0 0.6p
.ends line_section

* loopback leg: transmitter pad and bond wire, 0.3 ns of 50 ohm board line, lane bond wire and pad
* the line is ten lc sections, whose 10 GHz cutoff is far above the 100 ps edges. The ltra element
* stopped loopback runs with a timestep too small and tline took up to three times as long; the ladder
* gave the lane's pins within 10 mV of a tline run at ss_cold, and its crossings within 8 ps at 600 Mb/s
.subckt loop_leg tx rx
xtx tx s0 tx_leg
xs1 s0 s1 line_section
xs2 s1 s2 line_section
xs3 s2 s3 line_section
xs4 s3 s4 line_section
xs5 s4 s5 line_section
xs6 s5 s6 line_section
xs7 s6 s7 line_section
xs8 s7 s8 line_section
xs9 s8 s9 line_section
xs10 s9 line line_section
lbond line rx 2n
cpad rx 0 0.5p
.ends loop_leg

* transmitter data through 50 ohm and a kit buffer on the bench supply, from a 0 to 1 stimulus
.subckt data_path ndata din vbench
bdata source 0 v = v(vbench) * v(ndata)
rsource source raw 50
xbuffer raw 0 0 vbench vbench din sky130_fd_sc_hd__clkbuf_1
.ends data_path
