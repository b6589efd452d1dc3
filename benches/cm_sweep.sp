onda-rail cm_sweep bench

.include $ROOT/circuits/rx_lane.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/cm_sweep.inc

* step timing as in the delay bench, so both agree at the four common modes
.param seg=40n rise_at=20n fall_at=30n te=100p

* the stimulus holds 32 segments for the highest supply, and the run ends
* after the last 50 mV step at or below vdd - 0.3 V
.param segments={floor((vdd-0.4)/0.05+1e-6)+1}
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
tran 10p $&tstop
write cm_sweep.raw v(inp) v(inn) v(rxo)
.endc

.end
