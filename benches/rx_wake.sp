onda-rail receiver wake bench

.include $ROOT/circuits/rx_lane.spice

* leaves that a configuration does not list, such as those left undrawn beside a
* drawn block, come from these; sign-off replaces the copies of the cells it lists
.include $ROOT/circuits/rx_term.spice
.include $ROOT/circuits/rx_input.spice
.include $ROOT/circuits/rx_sum.spice
.include $ROOT/circuits/rx_buf.spice
.include $ROOT/benches/fixture.spice

* prbs7 as 0/1 from time 0, periodic, long enough for the whole record
.include $ROOT/build/stim/tx_startup.inc

.param rate=400e6
.param tb={1/rate} te=100p
.param t0={lead_bits*tb}
.param swing=0.1

* en rises at en_at; the off figures come from off_from to en_at, and 64 bits are
* counted from 0.5 us after en_at once the lag is locked on the 16 bits before them
.param en_at=100n off_from=50n
.param count_from={en_at+0.5u} bits=64 lock=16 lag_min=0 lag_max=2

* wake=0 ends the record as en rises, for the off rows alone
.param wake=1
.param tstop={wake > 0.5 ? (ceil(count_from/tb-1e-6)+bits+lag_max+1)*tb : en_at}

* sampling phase of the prbs7 bench, from the bit boundary at en_at
.param tphase=1.95n

.csparam rate={rate} te={te} tstop={tstop} swing={swing} lead_bits={lead_bits} wake={wake}
.csparam en_at={en_at} off_from={off_from} count_from={count_from} bits={bits} lock={lock}
.csparam lag_min={lag_min} lag_max={lag_max}

* supplies; the reference has its own, so that vdd carries the lane's current alone
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vreference nreference 0 {vdd}
xbias nreference ibias bias_source

* enable from the chip's logic
ven nenable 0 pwl(0 0 {en_at} 0 {en_at+te} {vdd})
xenable nenable 0 0 vbench vbench en sky130_fd_sc_hd__clkbuf_1

* input legs, data at the pins from time 0
vcmsrc ncm 0 {vcm}
bdiff ndiff 0 v = 2 * v(ndata) - 1
vamp namp 0 dc {swing}
xdriver ncm namp ndiff srcp srcn leg_driver
xlegp srcp inp pad_leg
xlegn srcn inn pad_leg

* the clock is stopped while the lane is off and runs from en_at
xclock clk vbench clock_path period={tb} delay={en_at+tphase}
xlane inp inn ibias clk en rxo dout vdd 0 rx_lane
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
echo "te = $&te" >> plan.txt
echo "lead_bits = $&lead_bits" >> plan.txt
echo "wake = $&wake" >> plan.txt
echo "en_at = $&en_at" >> plan.txt
echo "off_from = $&off_from" >> plan.txt
echo "count_from = $&count_from" >> plan.txt
echo "bits = $&bits" >> plan.txt
echo "lock = $&lock" >> plan.txt
echo "lag_min = $&lag_min" >> plan.txt
echo "lag_max = $&lag_max" >> plan.txt

save en clk dout rxo vdd#branch
tran 10p $&tstop 0 50p
write rx_wake.raw v(en) v(clk) v(dout) v(rxo) vdd#branch
.endc

.end
