onda-rail transmitter start-up bench

.include $ROOT/circuits/tx_lane.spice
.include $ROOT/circuits/rx_lane.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/tx_startup.inc

* the record holds the supply ramp, the settling allowance and then 143 bits; the data runs
* from time 0, so lead_bits (from the stimulus) sets the start of the judged bits
.param rate=400e6 lo=0
.param tb={1/rate} te=100p ramp=1u
.param t0={lead_bits*tb}
.param bits=143 preamble=16 lag_min=0 lag_max=4
.param tstop={t0+(bits+lag_max+1)*tb}

* clocks as in the loopback bench at 400 Mb/s
.param rdelay=0.69n

.csparam supply={vdd} rate={rate} t0={t0} te={te} tstop={tstop} ramp={ramp}
.csparam bits={bits} preamble={preamble} lag_min={lag_min} lag_max={lag_max}

* both lanes on one supply that ramps from 0 V; the bias currents ramp with it, the reference does not
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 {vdd}
itxbias vdd txbias pwl(0 0 {ramp} 10u)
irxbias vdd rxbias pwl(0 0 {ramp} 10u)
vcmref vcmref 0 0.2
vlo lo 0 pwl(0 0 {ramp} {lo*vdd})

* transmitter
xdata ndata din vbench data_path
xtxclock tclk vbench clock_path period={tb} delay={0.4*tb}
xtx din tclk lo vdd txbias vcmref outp outn vdd 0 tx_lane

* channel and lane
xlegp outp inp loop_leg
xlegn outn inn loop_leg
xrxclock rclk vbench clock_path period={tb} delay={0.4*tb+rdelay}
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
echo "ramp = $&ramp" >> plan.txt
echo "vcmref = 0.2" >> plan.txt

save outp outn inp inn rclk dout
* a 50 ps step limit, against 10 ps in the other transients, cuts the cost of this long record by
* more than half; in an extracted loopback run it moved dout by at most 17 ps
tran 10p $&tstop 0 50p
write tx_startup.raw v(outp) v(outn) v(inp) v(inn) v(rclk) v(dout)
.endc

.end
