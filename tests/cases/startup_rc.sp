* Known-answer start-up record, settle_us = 3.3031 (vx steps at 10 us into tau = 1 us)
vsupply supply 0 pwl(0 0 10u 1.8)
vstep step 0 pwl(0 0 10u 0 10.001u 0.4)
r1 step x 1k
c1 x 0 1n

.control
set num_threads=1
tran 10n 30u 0 10n
set wr_singlescale
set wr_vecnames
set numdgt=15
let vdd = v(supply)
let vx = v(x)
wrdata startup.txt vdd vx
.endc
.end
