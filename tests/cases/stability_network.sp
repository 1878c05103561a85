* Known-answer three-port, K = 11.5 and |delta| = 1/16 for the input and differential output
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50
r12 p1 p2 100
r3 p3 0 50
g31 0 p3 p1 0 10m

.control
set num_threads=1
sp dec 10 1meg 10g
set wr_singlescale
set wr_vecnames
set numdgt=15
let s11 = S_1_1
let s12 = S_1_2
let s13 = S_1_3
let s21 = S_2_1
let s22 = S_2_2
let s23 = S_2_3
let s31 = S_3_1
let s32 = S_3_2
let s33 = S_3_3
wrdata stability_high.txt s11 s12 s13 s21 s22 s23 s31 s32 s33
wrdata stability_low.txt s11 s12 s13 s21 s22 s23 s31 s32 s33
.endc
.end
