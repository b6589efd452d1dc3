tx_prbs7_long stimulus include in plain ngspice
.param rate=400e6 tb={1/rate} t0=100n te=100p
.include tx_prbs7_long.inc
rdata ndata 0 1k
.control
set num_threads=1
tran 10p 1.27u 0 50p
write tx_prbs7_long_source.raw v(ndata)
.endc
.end
