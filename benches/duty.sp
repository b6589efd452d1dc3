onda-rail duty bench

.include $ROOT/circuits/rx_lane.spice

* leaves that a configuration does not list, such as those left undrawn beside a
* drawn block, come from these; sign-off replaces the copies of the cells it lists
.include $ROOT/circuits/rx_term.spice
.include $ROOT/circuits/rx_input.spice
.include $ROOT/circuits/rx_sum.spice
.include $ROOT/circuits/rx_buf.spice
.include $ROOT/benches/fixture.spice

.param tb=2.5n te=100p t0=5n
.param period={2*tb} settle={t0+20n} periods=20
.param tstop={settle+periods*period+1n}
.param swing=0.1 common=0.2

.csparam tstop={tstop} swing={swing} period={period} settle={settle} periods={periods}

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd ibias bias_source

* 1010 pattern, edges centred tb apart
vcmsrc ncm 0 {common}
vdiff ndiff 0 pulse(-1 1 {t0} {te} {te} {tb-te} {period})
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
echo "period = $&period" >> plan.txt
echo "settle = $&settle" >> plan.txt
echo "periods = $&periods" >> plan.txt

save inp inn rxo
tran 5p $&tstop
write duty.raw v(inp) v(inn) v(rxo)
.endc

.end
