onda-rail delay bench

.include $ROOT/circuits/rx_lane.spice

* leaves that a configuration does not list, such as those left undrawn beside a
* drawn block, come from these; sign-off replaces the copies of the cells it lists
.include $ROOT/circuits/rx_term.spice
.include $ROOT/circuits/rx_input.spice
.include $ROOT/circuits/rx_sum.spice
.include $ROOT/circuits/rx_buf.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/delay.inc

* the steps wait 19 ns after the common-mode ramp, because 4 ns left the lane
* about 90 ps slow after the 0.6 V jump into vdd - 0.3 V at tt
.param seg=40n rise_at=20n fall_at=30n te=100p
.param segments=4
.param tstop={segments*seg}
.param swing=0.2

.csparam tstop={tstop} swing={swing} seg={seg} rise_at={rise_at} fall_at={fall_at} segments={segments}

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd ibias bias_source

* input legs, common mode from the stimulus
vamp namp 0 dc {swing}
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
let amplitude = swing / (2 * divider)
alter vamp dc = $&amplitude
let supply = v(vdd)

echo "vdd = $&supply" > plan.txt
echo "tstop = $&tstop" >> plan.txt
echo "swing = $&swing" >> plan.txt
echo "seg = $&seg" >> plan.txt
echo "rise_at = $&rise_at" >> plan.txt
echo "fall_at = $&fall_at" >> plan.txt
echo "segments = $&segments" >> plan.txt

save inp inn rxo
tran 5p $&tstop
write delay.raw v(inp) v(inn) v(rxo)
.endc

.end
