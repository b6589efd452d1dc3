tx_prbs7 stimulus include in plain ngspice
.param rate=400e6 tb={1/rate} t0=2n te=100p
.include tx_prbs7.inc
rdata ndata 0 1k
.control
set num_threads=1
tran 10p 362n
write tx_prbs7_source.raw v(ndata)
.endc
.end
