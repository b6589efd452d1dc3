synthetic transconductance sweep for the plot tests
vcm cm 0 dc 0.2
bnmos gmn 0 v = 0.6 * (1 + tanh((v(cm) - 0.75) / 0.08))
bpmos gmp 0 v = 0.6 * (1 - tanh((v(cm) - 0.85) / 0.08))
rn gmn 0 1meg
rp gmp 0 1meg
.control
set num_threads=1
dc vcm 0.1 1.5 0.01
let common_mode = v(cm)
let gm_nmos_ms = v(gmn)
let gm_pmos_ms = v(gmp)
let gm_ms = v(gmn) + v(gmp)
write gm.raw common_mode gm_ms gm_nmos_ms gm_pmos_ms
.endc
.end
