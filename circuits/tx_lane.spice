* onda-rail loopback transmitter
.subckt tx_lane din clk lo en ibias vcmref outp outn vdd vss

xflop clk din vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
xpre q a ab vdd vss tx_pre
xdrv a ab outp outn ibias vcmref lo en vdd vss tx_drv

* wire estimates between blocks
cwq q vss 2f
cwa a vss 15f
cwab ab vss 15f
.ends tx_lane
