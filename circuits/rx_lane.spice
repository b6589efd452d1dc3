* onda-rail receiver lane
.subckt rx_lane inp inn ibias clk en rxo dout vdd vss

xterm inp inn vss rx_term
xinput inp inn fnp fnn fpp fpn vbp vref vdd vss rx_input
xsum fnp fnn fpp fpn out ibias en vbp vref vdd vss rx_sum
xbuf out rxo vdd vss rx_buf
xflop clk rxo vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_1

* wire estimates between blocks
cwfnp fnp vss 20f
cwfnn fnn vss 20f
cwfpp fpp vss 20f
cwfpn fpn vss 20f
cwvbp vbp vss 30f
cwvref vref vss 20f
cwout out vss 5f
cwrxo rxo vss 5f
.ends rx_lane
