* wake: power-down release to a calibrated first decision on the low-background row
.include benches/long_bench.inc

* CLOCK AND POWER-DOWN
* pd falls 20 ns after a clock edge, the worst phase for its synchroniser.
Vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
Vpd pdsrc 0 pwl(0 0 100n {vddd} 0.52u {vddd} 0.521u 0)

* PIXELS
* A bright row during the search would make every trial flag and end in cal_fail, so the
* dark frame holds until the last trial is sampled at 14.5 us. The low-background row
* follows at once, so the logic's sequence sets the decision time.
Vp0 p0 0 1.3
Vp1 p1 0 pwl(0 1.3 14.75u 1.3 14.77u 1.34)
Vp2 p2 0 pwl(0 1.3 14.75u 1.3 14.77u 1.38)
Vp3 p3 0 pwl(0 1.3 14.75u 1.3 14.77u 1.32)
Vp4 p4 0 pwl(0 1.3 14.75u 1.3 14.77u 1.8)
Vp5 p5 0 pwl(0 1.3 14.75u 1.3 14.77u 1.36)
Vp6 p6 0 pwl(0 1.3 14.75u 1.3 14.77u 1.4)
Vp7 p7 0 pwl(0 1.3 14.75u 1.3 14.77u 1.45)

.control
save pd winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 p0 p1 p2 p3 p4 p5 p6 p7
tran 50n 17.5u uic
linearize
set wr_vecnames
set wr_singlescale
wrdata wake.dat pd winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 p0 p1 p2 p3 p4 p5 p6 p7
.endc
.end
