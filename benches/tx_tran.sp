onda-rail transmitter transient bench

.include $ROOT/circuits/tx_lane.spice

* leaves that a configuration does not list come from these, and sign-off
* replaces the copies of the cells it lists
.include $ROOT/circuits/tx_pre.spice
.include $ROOT/circuits/tx_drv.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/tx_prbs7.inc

.param rate=400e6
.param tb={1/rate} t0=5n te=100p
.param bits=143 preamble=16
.param tstop={t0+(bits+1)*tb}
.param lo=0

.csparam rate={rate} t0={t0} te={te} tstop={tstop}
.csparam bits={bits} preamble={preamble} supply={vdd}

* supplies, bias and reference
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd ibias bias_source
vcmref vcmref 0 0.2
vlo lo 0 {lo*vdd}
ven en 0 {vdd}

* data and clock
* the flip-flop samples each bit half a bit after it starts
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
echo "bits = $&bits" >> plan.txt
echo "preamble = $&preamble" >> plan.txt

save outp outn termp termn vdd#branch
tran 10p $&tstop
write tx_tran.raw v(outp) v(outn) v(termp) v(termn) vdd#branch
.endc

.end
