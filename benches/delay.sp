* delay: input step to a valid winner output over six row changes
.include benches/long_bench.inc

* CLOCK AND POWER-DOWN
Vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
Vpd pdsrc 0 pwl(0 0 100n {vddd} 0.52u {vddd} 0.521u 0)

* PIXELS
* Dark until the last trial is sampled at 14.5 us, background only through cal_done
* at 16.5 us, then 1 us each of low background, high background, low background, the
* runner-up row, high background, background only and an object 150 mV above a 2.2 V
* background, and last that background alone. In the runner-up row pixel 4, the winner
* of the low-background row before it, trails pixel 3 by 60 mV. The last change
* releases the passing pixel by epsilon's share alone, at a bright background.
Vp0 p0 0 pwl(0 1.3 14.75u 1.3 14.77u 1.798 17u 1.798 17.02u 1.3 18u 1.3 18.02u 1.95 19u 1.95 19.02u 1.3 21u 1.3 21.02u 1.95 22u 1.95 22.02u 1.798 23u 1.798 23.02u 2.2)
Vp1 p1 0 pwl(0 1.3 14.75u 1.3 14.77u 1.802 17u 1.802 17.02u 1.34 18u 1.34 18.02u 2 19u 2 19.02u 1.34 20u 1.34 20.02u 1.3 21u 1.3 21.02u 2 22u 2 22.02u 1.802 23u 1.802 23.02u 2.2)
Vp2 p2 0 pwl(0 1.3 14.75u 1.3 14.77u 1.798 17u 1.798 17.02u 1.38 18u 1.38 18.02u 2.35 19u 2.35 19.02u 1.38 20u 1.38 20.02u 1.3 21u 1.3 21.02u 2.35 22u 2.35 22.02u 1.798 23u 1.798 23.02u 2.2)
Vp3 p3 0 pwl(0 1.3 14.75u 1.3 14.77u 1.802 17u 1.802 17.02u 1.32 18u 1.32 18.02u 2.05 19u 2.05 19.02u 1.32 20u 1.32 20.02u 2.06 21u 2.06 21.02u 2.05 22u 2.05 22.02u 1.802 23u 1.802 23.02u 2.2)
Vp4 p4 0 pwl(0 1.3 14.75u 1.3 14.77u 1.798 17u 1.798 17.02u 1.8 18u 1.8 18.02u 1.98 19u 1.98 19.02u 1.8 20u 1.8 20.02u 2 21u 2 21.02u 1.98 22u 1.98 22.02u 1.798 23u 1.798 23.02u 2.2)
Vp5 p5 0 pwl(0 1.3 14.75u 1.3 14.77u 1.802 17u 1.802 17.02u 1.36 18u 1.36 18.02u 2.02 19u 2.02 19.02u 1.36 20u 1.36 20.02u 1.3 21u 1.3 21.02u 2.02 22u 2.02 22.02u 1.802 23u 1.802 23.02u 2.2)
Vp6 p6 0 pwl(0 1.3 14.75u 1.3 14.77u 1.798 17u 1.798 17.02u 1.4 18u 1.4 18.02u 2.08 19u 2.08 19.02u 1.4 20u 1.4 20.02u 1.3 21u 1.3 21.02u 2.08 22u 2.08 22.02u 1.798 23u 1.798 23.02u 2.35 24u 2.35 24.02u 2.2)
Vp7 p7 0 pwl(0 1.3 14.75u 1.3 14.77u 1.802 17u 1.802 17.02u 1.45 18u 1.45 18.02u 2.1 19u 2.1 19.02u 1.45 20u 1.45 20.02u 1.3 21u 1.3 21.02u 2.1 22u 2.1 22.02u 1.802 23u 1.802 23.02u 2.2)

.control
save pd winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 p0 p1 p2 p3 p4 p5 p6 p7
* The 10 ns step sets the grid of the delays. In a wake run it cost 3 % of CPU against a 50 ns cap.
tran 10n 25.5u uic
linearize
set wr_vecnames
set wr_singlescale
wrdata delay.dat pd winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 p0 p1 p2 p3 p4 p5 p6 p7
.endc
.end
