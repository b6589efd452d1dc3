rc step for the raw reader test
vdd vdd 0 dc 1.8
rbias vdd 0 3.6k
vin inp 0 pulse(0 1 1n 100p 100p 2n 5n)
r1 inp inn 1k
c1 inn 0 1p
.control
set num_threads=1
tran 10p 10n
write rc.raw v(inp) v(inn) vdd#branch
set filetype=ascii
write rc_ascii.raw v(inp) v(inn) vdd#branch
.endc
.end
