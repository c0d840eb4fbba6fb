* calibration: dark frame and object rows at 1.5 V and 2.2 V after calibration
.include benches/long_bench.inc

* CLOCK AND POWER-DOWN
* The clock stops after 35 cycles, at 17.25 us. From cal_done the logic gates its own
* clock off, so the object rows need none, and each edge costs about 25 time points.
* The channel, delay and wake benches keep it running through their rows.
Vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 249n 500n 35)
Vpd pdsrc 0 pwl(0 0 100n {vddd} 0.52u {vddd} 0.521u 0)

* PIXELS
* Dark through calibration and a check from cal_done (16.5 us) to 17.25 us, then an
* object 150 mV above the rest at each position in turn, 0.75 us a row, at 1.5 V and 2.2 V.
Vp0 p0 0 pwl(0 1.3 17.25u 1.3 17.27u 1.65 18u 1.65 18.02u 1.5 23.25u 1.5 23.27u 2.35 24u 2.35 24.02u 2.2)
Vp1 p1 0 pwl(0 1.3 17.25u 1.3 17.27u 1.5 18u 1.5 18.02u 1.65 18.75u 1.65 18.77u 1.5 23.25u 1.5 23.27u 2.2 24u 2.2 24.02u 2.35 24.75u 2.35 24.77u 2.2)
Vp2 p2 0 pwl(0 1.3 17.25u 1.3 17.27u 1.5 18.75u 1.5 18.77u 1.65 19.5u 1.65 19.52u 1.5 23.25u 1.5 23.27u 2.2 24.75u 2.2 24.77u 2.35 25.5u 2.35 25.52u 2.2)
Vp3 p3 0 pwl(0 1.3 17.25u 1.3 17.27u 1.5 19.5u 1.5 19.52u 1.65 20.25u 1.65 20.27u 1.5 23.25u 1.5 23.27u 2.2 25.5u 2.2 25.52u 2.35 26.25u 2.35 26.27u 2.2)
Vp4 p4 0 pwl(0 1.3 17.25u 1.3 17.27u 1.5 20.25u 1.5 20.27u 1.65 21u 1.65 21.02u 1.5 23.25u 1.5 23.27u 2.2 26.25u 2.2 26.27u 2.35 27u 2.35 27.02u 2.2)
Vp5 p5 0 pwl(0 1.3 17.25u 1.3 17.27u 1.5 21u 1.5 21.02u 1.65 21.75u 1.65 21.77u 1.5 23.25u 1.5 23.27u 2.2 27u 2.2 27.02u 2.35 27.75u 2.35 27.77u 2.2)
Vp6 p6 0 pwl(0 1.3 17.25u 1.3 17.27u 1.5 21.75u 1.5 21.77u 1.65 22.5u 1.65 22.52u 1.5 23.25u 1.5 23.27u 2.2 27.75u 2.2 27.77u 2.35 28.5u 2.35 28.52u 2.2)
Vp7 p7 0 pwl(0 1.3 17.25u 1.3 17.27u 1.5 22.5u 1.5 22.52u 1.65 23.25u 1.65 23.27u 2.2 28.5u 2.2 28.52u 2.35)

.control
* XSPICE devices hold trtol at 1 whatever .option says, and only xtrtol changes it. The
* bench keeps 1, since 3 stopped mismatch samples on 'timestep too small', even in the
* rows alone (see the failure note on the long benches' stop).
save pd passed0 passed1 passed2 passed3 passed4 passed5 passed6 passed7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 p0 p1 p2 p3 p4 p5 p6 p7
tran 50n 29.25u uic
linearize
set wr_vecnames
set wr_singlescale
wrdata calibration.dat pd passed0 passed1 passed2 passed3 passed4 passed5 passed6 passed7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 p0 p1 p2 p3 p4 p5 p6 p7
.endc
.end
