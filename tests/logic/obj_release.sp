* obj_release: two obj lines fall 40 ps apart after a calibration on a dark frame
.include build/logic/logic_xspice.sp

* SUPPLIES
Vddd vddd 0 {vddd}

* CLOCK AND POWER-DOWN
* The search takes 32 cycles at any rate, so a 50 MHz clock keeps the run short.
Vclk clksrc 0 pulse(0 {vddd} 0 0.1n 0.1n 9.9n 20n)
Vpd pdsrc 0 pwl(0 {vddd} 50n {vddd} 50.1n 0)

* DECISIONS
* Dark frame through the calibration (cal_done near 0.69 us), then pixels 0 and 3 pass
* from 0.8 us, and at 1 us obj3 falls with win3, obj0 40 ps later and object_any 40 ps after that.
Vobj0 obj0src 0 pwl(0 0 0.8u 0 0.80002u {vddd} 1.00004u {vddd} 1.00006u 0)
Vobj3 obj3src 0 pwl(0 0 0.8u 0 0.80002u {vddd} 1u {vddd} 1.00002u 0)
Vwin3 win3src 0 pwl(0 0 0.8u 0 0.80002u {vddd} 1u {vddd} 1.00002u 0)
Vany anysrc 0 pwl(0 0 0.8u 0 0.80002u {vddd} 1.00008u {vddd} 1.0001u 0)

* BENCH BUFFERS
Xdrv_clk clk clksrc vddd 0 sg13g2_buf_1
Xdrv_pd pd pdsrc vddd 0 sg13g2_buf_1
Xdrv_any any anysrc vddd 0 sg13g2_buf_1
Xdrv_obj0 obj0 obj0src vddd 0 sg13g2_buf_1
Xdrv_obj3 obj3 obj3src vddd 0 sg13g2_buf_1
Xdrv_win3 win3 win3src vddd 0 sg13g2_buf_1
Xdrv_low low 0 vddd 0 sg13g2_buf_1

* LOGIC
Xlogic clk pd any obj0 low low obj3 low low low low low low low win3 low low low low
+ low low low low low low low low
+ winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ passed0 passed1 passed2 passed3 passed4 passed5 passed6 passed7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 vddd 0 logic_xspice

* EVENT WATCH
* A digital copy of passed0, so that ngspice prints its event statistics with the
* count of rolled-back time steps. It reads the net and drives nothing.
Awatch [passed0] [passed0_event] watch
.model watch adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* OUTPUT LOADS
Xl_w0 lw0 winner0 vddd 0 sg13g2_buf_1
Xl_w3 lw3 winner3 vddd 0 sg13g2_buf_1
Xl_p0 lp0 passed0 vddd 0 sg13g2_buf_1
Xl_p3 lp3 passed3 vddd 0 sg13g2_buf_1
Xl_no lno no_object vddd 0 sg13g2_buf_1
Xl_done ldone cal_done vddd 0 sg13g2_buf_1
Xl_fail lfail cal_fail vddd 0 sg13g2_buf_1

.control
save obj0 obj3 passed0 passed3 winner0 winner3 no_object cal_done cal_fail code0 code1 code2 code3 code4
tran 1n 1.1u
set wr_vecnames
set wr_singlescale
rusage time
eprint passed0_event
wrdata obj_release.dat obj0 obj3 passed0 passed3 winner0 winner3 no_object cal_done cal_fail code0 code1 code2 code3 code4
.endc
.end
