* calibration: dark frame and object rows at 1.5 V and 2.2 V after calibration
.include benches/long_bench.inc

* CLOCK AND POWER-DOWN
Vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
Vpd pdsrc 0 pwl(0 0 100n {vddd} 0.52u {vddd} 0.521u 0)
Xdrv_clk clk clksrc vddd 0 sg13g2_buf_1
Xdrv_pd pd pdsrc vddd 0 sg13g2_buf_1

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
Rp0 p0 vin0 10k
Rp1 p1 vin1 10k
Rp2 p2 vin2 10k
Rp3 p3 vin3 10k
Rp4 p4 vin4 10k
Rp5 p5 vin5 10k
Rp6 p6 vin6 10k
Rp7 p7 vin7 10k

* CHANNEL AND LOGIC
Xchannel vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 pd code0 code1 code2 code3 code4
+ obj0 obj1 obj2 obj3 obj4 obj5 obj6 obj7 win0 win1 win2 win3 win4 win5 win6 win7
+ share0 share1 share2 share3 share4 share5 share6 share7 any
+ vdda vddd 0 channel
Xlogic clk pd any obj0 obj1 obj2 obj3 obj4 obj5 obj6 obj7 win0 win1 win2 win3 win4 win5 win6 win7
+ share0 share1 share2 share3 share4 share5 share6 share7
+ winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ passed0 passed1 passed2 passed3 passed4 passed5 passed6 passed7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 vddd 0 logic_xspice

* OUTPUT LOADS
Xl_w0 lw0 winner0 vddd 0 sg13g2_buf_1
Xl_w1 lw1 winner1 vddd 0 sg13g2_buf_1
Xl_w2 lw2 winner2 vddd 0 sg13g2_buf_1
Xl_w3 lw3 winner3 vddd 0 sg13g2_buf_1
Xl_w4 lw4 winner4 vddd 0 sg13g2_buf_1
Xl_w5 lw5 winner5 vddd 0 sg13g2_buf_1
Xl_w6 lw6 winner6 vddd 0 sg13g2_buf_1
Xl_w7 lw7 winner7 vddd 0 sg13g2_buf_1
Xl_p0 lp0 passed0 vddd 0 sg13g2_buf_1
Xl_p1 lp1 passed1 vddd 0 sg13g2_buf_1
Xl_p2 lp2 passed2 vddd 0 sg13g2_buf_1
Xl_p3 lp3 passed3 vddd 0 sg13g2_buf_1
Xl_p4 lp4 passed4 vddd 0 sg13g2_buf_1
Xl_p5 lp5 passed5 vddd 0 sg13g2_buf_1
Xl_p6 lp6 passed6 vddd 0 sg13g2_buf_1
Xl_p7 lp7 passed7 vddd 0 sg13g2_buf_1
Xl_no lno no_object vddd 0 sg13g2_buf_1
Xl_done ldone cal_done vddd 0 sg13g2_buf_1
Xl_fail lfail cal_fail vddd 0 sg13g2_buf_1

.control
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
