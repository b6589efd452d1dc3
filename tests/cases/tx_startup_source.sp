tx_startup stimulus include in plain ngspice
.param rate=400e6 tb={1/rate} te=100p
.include tx_startup.inc
.param t0={lead_bits*tb}
rdata ndata 0 1k
.control
set num_threads=1
tran 10p 1560n
write tx_startup_source.raw v(ndata)
.endc
.end
