onda-rail transmitter wake bench

.include $ROOT/circuits/tx_lane.spice

* leaves that a configuration does not list come from these, and sign-off
* replaces the copies of the cells it lists
.include $ROOT/circuits/tx_pre.spice
.include $ROOT/circuits/tx_drv.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/tx_prbs7_long.inc

* en rises at t0, when the data starts, and 64 bits are judged from 1 us later
.param rate=400e6
.param tb={1/rate} t0=100n te=100p
.param settle=1u judged=64
.param off_start=50n off_stop={t0}
.param tstop={t0+settle+(judged+2)*tb}

.csparam supply={vdd} rate={rate} t0={t0} te={te} tstop={tstop}
.csparam settle={settle} judged={judged} off_start={off_start} off_stop={off_stop}

* supplies and reference, the reference on a supply of its own so that the off current leaves it out
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vbias vbias 0 {vdd}
xbias vbias ibias bias_source
vcmref vcmref 0 0.2
vlo lo 0 0

* en from the chip's logic, with data and clock static until it rises
ven nen 0 pwl(0 0 {t0} 0 {t0+te} 1)
xen nen en vbench data_path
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
echo "off_start = $&off_start" >> plan.txt
echo "off_stop = $&off_stop" >> plan.txt
echo "vcmref = 0.2" >> plan.txt

save outp outn vdd#branch
tran 10p $&tstop 0 50p
write tx_wake.raw v(outp) v(outn) vdd#branch
.endc

.end
