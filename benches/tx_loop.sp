onda-rail transmitter common-mode loop bench

.include $ROOT/circuits/tx_drv.spice
.include $ROOT/benches/fixture.spice

.param lo=0

* supplies, bias and reference
vdd vdd 0 {vdd}
xbias vdd ibias bias_source
vref vcmref 0 dc 0.2 ac 1
vlo lo 0 {lo*vdd}

* gate drives from the bench, a high
va a 0 {vdd}
vab ab 0 0

* driver, output legs and termination
xdrv a ab outp outn ibias vcmref lo vdd 0 tx_drv
xlegp outp termp tx_leg
xlegn outn termn tx_leg
rterm termp termn 100

.control
set num_threads=1

* the replica midpoint follows vcmref by h = t / (1 + t), where t is the return
* ratio, as long as the amplifier's two inputs have equal and opposite gain
save xdrv.mid
ac dec 20 1 1g
let h = v(xdrv.mid)
let t = h / (1 - h)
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
