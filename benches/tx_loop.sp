onda-rail transmitter common-mode loop bench

.include $ROOT/circuits/tx_drv.spice
.include $ROOT/benches/fixture.spice

.param lo=0

* supplies, bias and reference
vdd vdd 0 {vdd}
xbias vdd ibias bias_source
vref vcmref 0 0.2
vlo lo 0 {lo*vdd}
ven en 0 {vdd}

* gate drives from the bench, a high
va a 0 {vdd}
vab ab 0 0

* driver, output legs and termination
xdrv a ab outp outn ibias vcmref lo en vdd 0 tx_drv
xlegp outp termp tx_leg
xlegn outn termn tx_leg
rterm termp termn 100

* test currents into the two ends of the loop, one at a time
isense 0 xdrv.sense dc 0 ac 1
igate 0 xdrv.vg dc 0 ac 0

.control
set num_threads=1

* the loop runs from the amplifier input through the amplifier to the bottom gates
* and back through the replica. The two-node impedance matrix gives its admittance
* matrix y, and the return ratio is t = -y12 y21 / (y11 y22), with every other node
* left as it is.
save xdrv.sense xdrv.vg
ac dec 20 1 1g
let z11 = v(xdrv.sense)
let z21 = v(xdrv.vg)
alter isense acmag = 0
alter igate acmag = 1
ac dec 20 1 1g
let z12 = v(xdrv.sense)
let z22 = v(xdrv.vg)
let det = ac1.z11 * z22 - z12 * ac1.z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -ac1.z21 / det
let y22 = ac1.z11 / det
let t = -y12 * y21 / (y11 * y22)
let mag = abs(t)
let deg = 180 / pi * cph(t)
let count = length(mag)
let loop_gain_db = db(t[0])

* first point below unity; the guard value stands in where there is none
let index = vector(count)
let below = mag lt 1
let candidate = below * index + (1 - below) * count
let first = vecmin(candidate)

let unity_mhz = 0
let phase_margin_deg = -180
let valid = (real(t[0]) gt 1) and (abs(deg[0]) lt 45)
if valid and (first gt 0) and (first lt count)
  let previous = first - 1
  let m1 = db(mag[$&previous])
  let m2 = db(mag[$&first])
  let f1 = log10(real(frequency[$&previous]))
  let f2 = log10(real(frequency[$&first]))
  let p1 = deg[$&previous]
  let p2 = deg[$&first]
  let share = m1 / (m1 - m2)
  let unity_mhz = 10 ^ (f1 + share * (f2 - f1)) / 1e6
  let phase_margin_deg = 180 + p1 + share * (p2 - p1)
end
print loop_gain_db unity_mhz phase_margin_deg
.endc

.end
