onda-rail input transconductance bench

.include $ROOT/circuits/rx_term.spice
.include $ROOT/circuits/rx_input.spice
.include $ROOT/circuits/rx_sum.spice
.include $ROOT/circuits/rx_buf.spice
.include $ROOT/benches/fixture.spice

.param cm_start=0.1 cm_stop={vdd-0.3} cm_step=10m
.param probe=1m

.csparam cm_start={cm_start} cm_stop={cm_stop} cm_step={cm_step} probe={probe}

* supplies and bias
vdd vdd 0 {vdd}
xbias vdd ibias bias_source

* input legs, one differential source between them
vcmsrc ncm 0 dc {cm_start}
vdiff ndiff 0 dc {probe}
esrcp srcp ncm ndiff 0 0.5
esrcn srcn ncm ndiff 0 -0.5
xlegp srcp inp pad_leg
xlegn srcn inn pad_leg

* the lane's blocks, with a zero-volt source in each folding node
* the sources point from rx_sum into rx_input, so both pairs add with the same sign
xterm inp inn 0 rx_term
xinput inp inn fnp_in fnn_in fpp_in fpn_in vbp vref vdd 0 rx_input
vfnp fnp fnp_in 0
vfnn fnn fnn_in 0
vfpp fpp fpp_in 0
vfpn fpn fpn_in 0
xsum fnp fnn fpp fpn out ibias vdd vbp vref vdd 0 rx_sum
xbuf out rxo vdd 0 rx_buf

.control
set num_threads=1

* two sweeps of the common mode at opposite differential inputs, taken at the pins
save inp inn vfnp#branch vfnn#branch vfpp#branch vfpn#branch
dc vcmsrc $&cm_start $&cm_stop $&cm_step
set positive = $curplot
alter vdiff dc = -$&probe
dc vcmsrc $&cm_start $&cm_stop $&cm_step
set negative = $curplot

setplot $positive
let cm = (v(inp) + v(inn)) / 2
let span = (v(inp) - v(inn)) - ({$negative}.v(inp) - {$negative}.v(inn))
let nmos_ms = 1e3 * ((vfnp#branch - vfnn#branch) - ({$negative}.vfnp#branch - {$negative}.vfnn#branch)) / span
let pmos_ms = 1e3 * ((vfpp#branch - vfpn#branch) - ({$negative}.vfpp#branch - {$negative}.vfpn#branch)) / span
let gm_ms = nmos_ms + pmos_ms
write gm.raw cm gm_ms nmos_ms pmos_ms

let gm_min_ms = vecmin(gm_ms)
let gm_max_ms = vecmax(gm_ms)
let gm_variation_pct = 100 * (gm_max_ms - gm_min_ms) / mean(gm_ms)
print gm_min_ms gm_max_ms gm_variation_pct
.endc

.end
