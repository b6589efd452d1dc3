onda-rail offset bench

.include $ROOT/circuits/rx_lane.spice
.include $ROOT/benches/fixture.spice

* the +-60 mV source sweep reaches +-27 mV at the pins at the lowest termination,
* and an 80 uV step is under 0.05 mV at the pins at the highest
.param span=60m

.csparam span={span}

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd ibias bias_source

* input legs
vcmsrc ncm 0 {vcm}
vdiff ndiff 0 dc 1
vamp namp 0 dc {span}
xdriver ncm namp ndiff srcp srcn leg_driver
xlegp srcp inp pad_leg
xlegn srcn inn pad_leg

* clock held low, lane and load
xclock clk vbench clock_path high=0
xlane inp inn ibias clk vdd rxo dout vdd 0 rx_lane
xload dout vbench dout_load

.control
set num_threads=1

op
let divider = (v(inp) - v(inn)) / (v(srcp) - v(srcn))
let reach = 2 * span * divider
let supply = v(vdd)

* a dc sweep has no stop time, and swing is the pin span it covers
echo "vdd = $&supply" > plan.txt
echo "tstop = 0" >> plan.txt
echo "swing = $&reach" >> plan.txt

* coarse sweep over the whole span, then a fine one around its crossing
* every dc point falls back to gmin stepping in the runs' compatibility mode,
* so a fine sweep of the whole span would take a minute a sample
let half = supply / 2
set level = $&half
save inp inn rxo
dc vamp -60m 60m 1m
let below = v(rxo) lt $level
let count = mean(below) * length(below)
let low = -62m + (count - 0.5) * 1m
let high = low + 4m
if low lt -60m
  let low = -60m
  let high = -56m
end
if high gt 60m
  let low = 56m
  let high = 60m
end
set low = $&low
set high = $&high
dc vamp $low $high 80u
write offset.raw v(inp) v(inn) v(rxo)
.endc

.end
