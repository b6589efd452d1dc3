tx_startup stimulus include in plain ngspice
.param rate=400e6 tb={1/rate} te=100p
.include tx_startup.inc
.param t0={lead_bits*tb}
.csparam stop={(lead_bits+144)*tb}
rdata ndata 0 1k
.control
set num_threads=1
tran 10p $&stop
write tx_startup_source.raw v(ndata)
.endc
.end
