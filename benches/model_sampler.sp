onda-rail model bench, buffer trip point, clock path and flip-flop window

.include $ROOT/circuits/rx_buf.spice
.include $ROOT/benches/fixture.spice

* the model bench writes stimulus.inc into the run folder: the data ramp vdata, which moves
* each data edge across the bench clock edge in steps, tstop, clock_period and clock_delay
.include stimulus.inc

.csparam tstop={tstop} supply={vdd}

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* buffer trip point
vtrip tin 0 dc 0
xtrip tin tout vdd 0 rx_buf

* data into the flip-flop through a buffer
bdata din 0 v = v(nramp) * {vdd}
xbuffer din d vdd 0 rx_buf
xclock clk vbench clock_path period={clock_period} delay={clock_delay}
xflop clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
xload q vbench dout_load

.control
set num_threads=1

let half = supply / 2
dc vtrip 0 $&supply 1m
meas dc trip find v(tin) when v(tout) = $&half
echo "trip = $&trip" > plan.txt
echo "tstop = $&tstop" >> plan.txt

save clk d q
tran 10p $&tstop
write sampler.raw v(clk) v(d) v(q)
.endc

.end
