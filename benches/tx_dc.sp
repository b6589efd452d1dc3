onda-rail transmitter dc bench

.include $ROOT/circuits/tx_drv.spice
.include $ROOT/benches/fixture.spice

.param lo=0
.csparam lo={lo}

* supplies, bias and reference
vdd vdd 0 {vdd}
xbias vdd ibias bias_source
vref vcmref 0 0.2
vlo lo 0 {lo*vdd}
ven en 0 {vdd}

* gate drives from the bench, a high first
va a 0 {vdd}
vab ab 0 0

* driver, output legs and termination
xdrv a ab outp outn ibias vcmref lo en vdd 0 tx_drv
xlegp outp termp tx_leg
xlegn outn termn tx_leg
rterm termp termn 100

.control
set num_threads=1

save outp outn vdd vdd#branch
op
let supply = v(vdd)
let vod_a_mv = 1000 * (v(outp) - v(outn))
let vcm_a_mv = 500 * (v(outp) + v(outn))
let idd_a = -i(vdd)

alter va dc = 0
alter vab dc = $&supply
op
let vod_ab_mv = 1000 * (v(outn) - v(outp))
let vcm_ab_mv = 500 * (v(outp) + v(outn))
let idd_ab = -i(vdd)
let vod_a_mv = op1.vod_a_mv
let vcm_a_mv = op1.vcm_a_mv
let idd_a = op1.idd_a

* each figure comes from the state farther from its nominal
let nominal = 200 - 150 * lo
if abs(vod_a_mv - nominal) ge abs(vod_ab_mv - nominal)
  let vod_mv = vod_a_mv
else
  let vod_mv = vod_ab_mv
end
if abs(vcm_a_mv - 200) ge abs(vcm_ab_mv - 200)
  let vcm_mv = vcm_a_mv
else
  let vcm_mv = vcm_ab_mv
end
let vcm_mean_mv = (vcm_a_mv + vcm_ab_mv) / 2
let vod_mean_mv = (vod_a_mv + vod_ab_mv) / 2
let idd_ma = 1000 * idd_a
if idd_ab gt idd_a
  let idd_ma = 1000 * idd_ab
end
print vod_mv vod_mean_mv vod_a_mv vod_ab_mv vcm_mv vcm_mean_mv vcm_a_mv vcm_ab_mv idd_ma
.endc

.end
