onda-rail noise bench

.include $ROOT/circuits/rx_lane.spice

* leaves that a configuration does not list, such as those left undrawn beside a
* drawn block, come from these; sign-off replaces the copies of the cells it lists
.include $ROOT/circuits/rx_term.spice
.include $ROOT/circuits/rx_input.spice
.include $ROOT/circuits/rx_sum.spice
.include $ROOT/circuits/rx_buf.spice
.include $ROOT/benches/fixture.spice

* an estimate from .noise, because ngspice has no periodic noise and its devices are silent in transient
* ngspice refuses .noise under klu, so the sparse solver is set here whatever the default
.options sparse

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd ibias bias_source

* input legs, one differential source between them
vcmsrc ncm 0 dc 0.2
vdiff ndiff 0 dc 0 ac 1
esrcp srcp ncm ndiff 0 0.5
esrcn srcn ncm ndiff 0 -0.5
xlegp srcp inp pad_leg
xlegn srcn inn pad_leg

* clock held low, lane and load
xclock clk vbench clock_path high=0
xlane inp inn ibias clk vdd rxo dout vdd 0 rx_lane
xload dout vbench dout_load

.control
set num_threads=1

* out is taken rather than rxo, because the buffer's inverters rest wherever the offset
* leaves them and their small-signal gain means little
* the output noise from 1 kHz to 1 GHz is referred to the pins by the pin-to-out gain at 1 kHz.
* Referring each frequency by its own gain would count noise above the lane's bandwidth.
set names = ( "vn_0v2_uv" "vn_1v2_uv" )
foreach level 0.2 1.2
  set name = $names[1]
  shift names
  alter vcmsrc dc = $level

  save inp inn xlane.out
  ac dec 20 1k 1g
  let gain = mag(v(xlane.out)[0] / (v(inp)[0] - v(inn)[0]))
  set gain = "$&gain"

  * noise saves no vector of its own under a save list, so the list is cleared first
  delete all
  noise v(xlane.out) vdiff dec 20 1k 1g
  let vn = 1e6 * onoise_total / $gain
  echo "$name = $&vn"
end
.endc

.end
