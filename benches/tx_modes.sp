onda-rail transmitter mode-change bench

.include $ROOT/circuits/tx_lane.spice

* leaves that a configuration does not list come from these, and sign-off
* replaces the copies of the cells it lists
.include $ROOT/circuits/tx_pre.spice
.include $ROOT/circuits/tx_drv.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/tx_prbs7_long.inc

* lo rises after 16 bits at full swing and falls 106 bits later, and 64 bits are judged from
* 100 ns after each change
.param rate=400e6
.param tb={1/rate} t0=5n te=100p
.param lead=16 settle=100n judged=64
.param lo_rise={t0+lead*tb}
.param lo_fall={lo_rise+settle+(judged+2)*tb}
.param tstop={lo_fall+settle+(judged+2)*tb}

.csparam supply={vdd} rate={rate} t0={t0} te={te} tstop={tstop}
.csparam settle={settle} judged={judged} lo_rise={lo_rise} lo_fall={lo_fall}

* supplies, bias and reference
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd ibias bias_source
vcmref vcmref 0 0.2
ven en 0 {vdd}

* lo from the chip's logic, data and clock
vlo nlo 0 pwl(0 0 {lo_rise} 0 {lo_rise+te} 1 {lo_fall} 1 {lo_fall+te} 0)
xlo nlo lo vbench data_path
xdata ndata din vbench data_path
xclock clk vbench clock_path period={tb} delay={t0+tb/2}

* transmitter into the pad legs and an ideal termination
xlane din clk lo en ibias vcmref outp outn vdd 0 tx_lane
xlegp outp termp tx_leg
xlegn outn termn tx_leg
rterm termp termn 100

.control
set num_threads=1

echo "vdd = $&supply" > plan.txt
echo "tstop = $&tstop" >> plan.txt
echo "rate = $&rate" >> plan.txt
echo "t0 = $&t0" >> plan.txt
echo "te = $&te" >> plan.txt
echo "settle = $&settle" >> plan.txt
echo "judged = $&judged" >> plan.txt
echo "lo_rise = $&lo_rise" >> plan.txt
echo "lo_fall = $&lo_fall" >> plan.txt
echo "vcmref = 0.2" >> plan.txt

save outp outn
tran 10p $&tstop 0 50p
write tx_modes.raw v(outp) v(outn)
.endc

.end
