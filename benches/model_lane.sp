onda-rail model bench, lane run

.include $ROOT/circuits/rx_lane.spice

* leaves that a configuration does not list come from these; the model bench drops them and
* includes its corner's netlist instead
.include $ROOT/circuits/rx_term.spice
.include $ROOT/circuits/rx_input.spice
.include $ROOT/circuits/rx_sum.spice
.include $ROOT/circuits/rx_buf.spice
.include $ROOT/benches/fixture.spice

* the model bench writes stimulus.inc into the run folder before each run: the sources vcmsrc
* and vdiff, tstop, and the bench clock's clock_period, clock_delay and clock_high
.include stimulus.inc

.csparam tstop={tstop}

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd ibias bias_source

* input legs
* vdiff gives the differential level at the pins, once vamp is scaled by the divider
vamp namp 0 dc 1
xdriver ncm namp ndiff srcp srcn leg_driver
xlegp srcp inp pad_leg
xlegn srcn inn pad_leg

* clock and lane
xclock clk vbench clock_path period={clock_period} delay={clock_delay} high={clock_high}
xlane inp inn ibias clk vdd rxo dout vdd 0 rx_lane
xload dout vbench dout_load

.control
set num_threads=1

op
let divider = (v(inp) - v(inn)) / (v(srcp) - v(srcn))
let gain = 1 / divider
alter vamp dc = $&gain
echo "divider = $&divider" > plan.txt
echo "tstop = $&tstop" >> plan.txt

save srcp srcn inp inn xlane.out rxo
tran 10p $&tstop
write lane.raw v(srcp) v(srcn) v(inp) v(inn) v(xlane.out) v(rxo)
.endc

.end
