onda-rail transimpedance loop bench

.include $ROOT/circuits/rx_lane.spice

* leaves that a configuration does not list, such as those left undrawn beside a
* drawn block, come from these; sign-off replaces the copies of the cells it lists
.include $ROOT/circuits/rx_term.spice
.include $ROOT/circuits/rx_input.spice
.include $ROOT/circuits/rx_sum.spice
.include $ROOT/circuits/rx_buf.spice
.include $ROOT/benches/fixture.spice

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd ibias bias_source

* quiet input legs at the common mode
vsrcp srcp 0 dc {vcm}
vsrcn srcn 0 dc {vcm}
xlegp srcp inp pad_leg
xlegn srcn inn pad_leg

* clock held low, lane and load
xclock clk vbench clock_path high=0
xlane inp inn ibias clk vdd rxo dout vdd 0 rx_lane
xload dout vbench dout_load

* test currents into the two loop nodes, one at a time
isum 0 xlane.xsum.sum dc 0 ac 1
iout 0 xlane.out dc 0 ac 0

.control
set num_threads=1

* the loop is the output inverter's transconductance from sum to out closed by xrf and the
* inverter's own gate-drain capacitance, both reciprocal. The two-node impedance matrix gives
* its admittance matrix y, and the return ratio of the transconductance is
* t = (y21 - y12)(-y12) / (y11 y22 - y12^2).
save xlane.xsum.sum xlane.out
ac dec 50 1meg 50g
let z11 = v(xlane.xsum.sum)
let z21 = v(xlane.out)
alter isum acmag = 0
alter iout acmag = 1
ac dec 50 1meg 50g
let z12 = v(xlane.xsum.sum)
let z22 = v(xlane.out)
let freq = frequency
let det = ac1.z11 * z22 - z12 * ac1.z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -ac1.z21 / det
let y22 = ac1.z11 / det
let ret = (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)
let ret_db = db(ret)
let ret_deg = 180 / pi * cph(ret)
let loop_gain_db = ret_db[0]
meas ac unity_freq when ret_db=0 fall=1
let unity_ghz = unity_freq / 1e9
meas ac phase_at_unity find ret_deg when ret_db=0 fall=1
let phase_margin_deg = 180 + phase_at_unity
print loop_gain_db unity_ghz phase_margin_deg
.endc

.end
