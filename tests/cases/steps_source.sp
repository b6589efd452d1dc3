delay and cm_sweep stimulus includes in plain ngspice
.param vdd=1.8 seg=20n rise_at=5n fall_at=12n te=100p
.include steps.inc
rdiff ndiff 0 1k
rcm ncm 0 1k
.control
set num_threads=1
tran 10p 640n
write steps_source.raw v(ndiff) v(ncm)
.endc
.end
