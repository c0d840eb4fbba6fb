* channel: whole channel with its logic, calibration on a dark frame, then six rows
.include benches/long_bench.inc

* CLOCK AND POWER-DOWN
Vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
Vpd pdsrc 0 pwl(0 0 100n {vddd} 2u {vddd} 2.001u 0)

* PIXELS
* Dark until 20 us, then low background, high background, background only, a tie of
* pixels 3 and 5, a spot saturated at 2.4 V over pixels 2 to 6, and a 2.4 V spot on
* pixel 6 over a dark row, 1.5 us each.
Vp0 p0 0 pwl(0 1.3 20u 1.3 20.02u 1.30 21.5u 1.30 21.52u 1.95 23u 1.95 23.02u 1.798 24.5u 1.798 24.52u 1.6 26u 1.6 26.02u 1.5 27.5u 1.5 27.52u 1.3)
Vp1 p1 0 pwl(0 1.3 20u 1.3 20.02u 1.34 21.5u 1.34 21.52u 2.00 23u 2.00 23.02u 1.802 24.5u 1.802 24.52u 1.6 26u 1.6 26.02u 1.5 27.5u 1.5 27.52u 1.3)
Vp2 p2 0 pwl(0 1.3 20u 1.3 20.02u 1.38 21.5u 1.38 21.52u 2.35 23u 2.35 23.02u 1.798 24.5u 1.798 24.52u 1.6 26u 1.6 26.02u 2.4 27.5u 2.4 27.52u 1.3)
Vp3 p3 0 pwl(0 1.3 20u 1.3 20.02u 1.32 21.5u 1.32 21.52u 2.05 23u 2.05 23.02u 1.802 24.5u 1.802 24.52u 2 26u 2 26.02u 2.4 27.5u 2.4 27.52u 1.3)
Vp4 p4 0 pwl(0 1.3 20u 1.3 20.02u 1.80 21.5u 1.80 21.52u 1.98 23u 1.98 23.02u 1.798 24.5u 1.798 24.52u 1.6 26u 1.6 26.02u 2.4 27.5u 2.4 27.52u 1.3)
Vp5 p5 0 pwl(0 1.3 20u 1.3 20.02u 1.36 21.5u 1.36 21.52u 2.02 23u 2.02 23.02u 1.802 24.5u 1.802 24.52u 2 26u 2 26.02u 2.4 27.5u 2.4 27.52u 1.3)
Vp6 p6 0 pwl(0 1.3 20u 1.3 20.02u 1.40 21.5u 1.40 21.52u 2.08 23u 2.08 23.02u 1.798 24.5u 1.798 24.52u 1.6 26u 1.6 26.02u 2.4 27.5u 2.4 27.52u 2.4)
Vp7 p7 0 pwl(0 1.3 20u 1.3 20.02u 1.45 21.5u 1.45 21.52u 2.10 23u 2.10 23.02u 1.802 24.5u 1.802 24.52u 1.6 26u 1.6 26.02u 1.5 27.5u 1.5 27.52u 1.3)

.control
save winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ passed0 passed1 passed2 passed3 passed4 passed5 passed6 passed7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4
+ xchannel.node6 xchannel.xrow.xvtoi6.mid2 xchannel.xrow.xaverage.m6
tran 50n 29u uic
linearize
set wr_vecnames
set wr_singlescale
wrdata channel.dat winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ passed0 passed1 passed2 passed3 passed4 passed5 passed6 passed7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4
+ xchannel.node6 xchannel.xrow.xvtoi6.mid2 xchannel.xrow.xaverage.m6
.endc
.end
