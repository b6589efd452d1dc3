synthetic transconductance sweep for the plot tests
vcm level 0 dc 0.2
bnmos gmn 0 v = 0.6 * (1 + tanh((v(level) - 0.75) / 0.08))
bpmos gmp 0 v = 0.6 * (1 - tanh((v(level) - 0.85) / 0.08))
rn gmn 0 1meg
rp gmp 0 1meg
.control
set num_threads=1
dc vcm 0.1 1.5 0.01
* a plain copy of a node keeps the node's name in the raw file, so each vector is an expression
let cm = v(level) + 0
let nmos_ms = v(gmn) + 0
let pmos_ms = v(gmp) + 0
let gm_ms = v(gmn) + v(gmp)
write gm.raw cm gm_ms nmos_ms pmos_ms
.endc
.end
