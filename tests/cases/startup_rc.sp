* Known-answer start-up records
* Slow: settle_us = 3.3031 (vx steps at 10 us into tau = 1 us), vdd_half_v = 1.8
* Fast: settle_fast_us = 1.51 (vx enters 0.36 V at 1.6 us), vdd_half_fast_v = 0.72 (vx crosses 0.2 V at 40 ns)
vsupply supply 0 pwl(0 0 10u 1.8)
vstep step 0 pwl(0 0 10u 0 10.001u 0.4)
r1 step x 1k
c1 x 0 1n
vfast supply_fast 0 pwl(0 0 100n 1.8)
vxfast x_fast 0 pwl(0 0 20n 0 50n 0.3 1u 0.3 2u 0.4)

.control
set num_threads=1
tran 10n 30u 0 10n
set wr_singlescale
set wr_vecnames
set numdgt=15
let vdd = v(supply)
let vx = v(x)
wrdata startup.txt vdd vx
tran 1n 6.09u 0 1n
let vdd = v(supply_fast)
let vx = v(x_fast)
wrdata startup_fast.txt vdd vx
.endc
.end
