onda-rail loopback bench

.include $ROOT/circuits/tx_lane.spice
.include $ROOT/circuits/rx_lane.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/tx_prbs7.inc

.param rate=400e6 lo=1
.param tb={1/rate} t0=5n te=100p
.param bits=143 preamble=16 lag_min=0 lag_max=4
.param tstop={t0+(bits+lag_max+1)*tb}

* the transmitter's clock rises 0.4 bit after the data edge. The lane's flip-flop takes the same
* bench clock delayed by rdelay, one value a rate, kept at every corner. At tt, with every leaf and
* the kit's cells extracted, rxo changes 1.88 to 2.00 ns after the transmitter's clock edge at
* 400 Mb/s and 1.87 to 2.01 ns at 600 Mb/s, so 0.69 ns and 1.1 ns put the lane's clock edge half a
* bit from them.
.param rdelay={rate > 500e6 ? 1.1n : 0.69n}

.csparam supply={vdd} rate={rate} t0={t0} te={te} tstop={tstop}
.csparam bits={bits} preamble={preamble} lag_min={lag_min} lag_max={lag_max}

* supplies, bias and reference
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xtxbias vdd txbias bias_source
xrxbias vdd rxbias bias_source
vcmref vcmref 0 0.2
vlo lo 0 {lo*vdd}
ven en 0 {vdd}

* transmitter
xdata ndata din vbench data_path
xtxclock tclk vbench clock_path period={tb} delay={t0+0.4*tb}
xtx din tclk lo en txbias vcmref outp outn vdd 0 tx_lane

* channel, then the lane, whose termination is the only one
xlegp outp inp loop_leg
xlegn outn inn loop_leg
xrxclock rclk vbench clock_path period={tb} delay={t0+0.4*tb+rdelay}
xlane inp inn rxbias rclk vdd rxo dout vdd 0 rx_lane
xload dout vbench dout_load

.control
set num_threads=1

echo "vdd = $&supply" > plan.txt
echo "tstop = $&tstop" >> plan.txt
echo "rate = $&rate" >> plan.txt
echo "t0 = $&t0" >> plan.txt
echo "te = $&te" >> plan.txt
echo "bits = $&bits" >> plan.txt
echo "preamble = $&preamble" >> plan.txt
echo "order = 7" >> plan.txt
echo "lag_min = $&lag_min" >> plan.txt
echo "lag_max = $&lag_max" >> plan.txt

save inp inn rclk dout
* a 50 ps step limit, as in the start-up bench, took the two tt runs with lo, at 400 and 600 Mb/s,
* from 179 s to 78 s of cpu, with the same errors and 99.72 mV of received swing against 99.77 mV
tran 10p $&tstop 0 50p
write loopback.raw v(inp) v(inn) v(rclk) v(dout)
.endc

.end
