prbs7 stimulus include in plain ngspice
.param vdd=1.8 rate=400e6 tb={1/rate} t0=2n te=100p
.include prbs7.inc
rdiff ndiff 0 1k
.control
set num_threads=1
tran 10p 362n
write prbs7_source.raw v(ndiff)
.endc
.end
