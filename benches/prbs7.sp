onda-rail prbs7 bench

.include $ROOT/circuits/rx_lane.spice

* leaves that a configuration does not list, such as those left undrawn beside a
* drawn block, come from these; sign-off replaces the copies of the cells it lists
.include $ROOT/circuits/rx_term.spice
.include $ROOT/circuits/rx_input.spice
.include $ROOT/circuits/rx_sum.spice
.include $ROOT/circuits/rx_buf.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/prbs7.inc

.param rate=400e6
.param tb={1/rate} t0=5n te=100p
.param bits=143 preamble=16 lag_min=0 lag_max=2
.param tstop={t0+(bits+lag_max+1)*tb}
.param swing=0.1

* sampling phase, from the source bit boundary to the start of the bench clock edge
* at tt and 0.2 V, rxo crosses vdd/2 0.75 to 0.83 ns after the source boundary and
* the clock buffer adds 0.11 ns. A sweep of tphase in 0.1 ns steps failed only at 0.7
* and 0.8 ns, so 1.95 ns places the clock edge near the middle of the eye.
.param tphase=1.95n

* the 1 Gb/s row sets tphase=1.25n. At tt and 0.2 V a sweep in 0.1 ns steps failed at 1.7
* and 1.8 ns and passed from 1.9 ns to 2.6 ns, one bit on from 0.9 to 1.6 ns

.csparam rate={rate} t0={t0} te={te} tstop={tstop} swing={swing}
.csparam bits={bits} preamble={preamble} lag_min={lag_min} lag_max={lag_max}

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd ibias bias_source

* input legs
vcmsrc ncm 0 {vcm}
vamp namp 0 dc {swing}
xdriver ncm namp ndiff srcp srcn leg_driver
xlegp srcp inp pad_leg
xlegn srcn inn pad_leg

* clock and lane
xclock clk vbench clock_path period={tb} delay={t0+tphase}
xlane inp inn ibias clk vdd rxo dout vdd 0 rx_lane
xload dout vbench dout_load

.control
set num_threads=1

op
let divider = (v(inp) - v(inn)) / (v(srcp) - v(srcn))
let amplitude = swing / (2 * divider)
alter vamp dc = $&amplitude
let supply = v(vdd)

echo "vdd = $&supply" > plan.txt
echo "tstop = $&tstop" >> plan.txt
echo "swing = $&swing" >> plan.txt
echo "rate = $&rate" >> plan.txt
echo "t0 = $&t0" >> plan.txt
echo "te = $&te" >> plan.txt
echo "bits = $&bits" >> plan.txt
echo "preamble = $&preamble" >> plan.txt
echo "order = 7" >> plan.txt
echo "lag_min = $&lag_min" >> plan.txt
echo "lag_max = $&lag_max" >> plan.txt

save inp inn clk dout rxo vdd#branch
* a 50 ps step limit in place of the 10 ps print step took the two tt runs at 0.2 V, at 400
* and 600 Mb/s, from 93 s to 32 s of cpu, with the same errors and 1.2040 mW against 1.2043 mW
tran 10p $&tstop 0 50p
write prbs7.raw v(inp) v(inn) v(clk) v(dout) v(rxo) vdd#branch
.endc

.end
