* powerdown: current from vdda and vddd in power-down with the clock running, logic at transistor level
.include circuits/channel.sp
.include build/logic/logic_tr.sp

* SOLVER
* Every node gets 2 fF to ground, as in the supply bench, where the transistor-level logic
* stopped on 'timestep too small' at clock edges without it.
.option cshunt=2f

* SUPPLIES
* The bench's own driver and load cells sit on vbench, so vdda and vddd carry the channel alone.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vbench vbench 0 {vddd}

* CLOCK AND POWER-DOWN
* The channel runs from 0.625 to 4.625 us, so that power-down is entered from a running bias,
* a trial code and live comparators, and not only from the operating point.
Vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
Vpd pdsrc 0 pwl(0 {vddd} 0.625u {vddd} 0.626u 0 4.625u 0 4.626u {vddd})
Xdrv_clk clk clksrc vbench 0 sg13g2_buf_1
Xdrv_pd pd pdsrc vbench 0 sg13g2_buf_1

* PIXELS
* Mid-scale with pixel 4 150 mV brighter, so a held no_object is not the row's own answer.
Vp0 p0 0 1.85
Vp1 p1 0 1.85
Vp2 p2 0 1.85
Vp3 p3 0 1.85
Vp4 p4 0 2.0
Vp5 p5 0 1.85
Vp6 p6 0 1.85
Vp7 p7 0 1.85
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
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 vddd 0 logic_tr

* OUTPUT LOADS
Xl_w0 lw0 winner0 vbench 0 sg13g2_buf_1
Xl_w1 lw1 winner1 vbench 0 sg13g2_buf_1
Xl_w2 lw2 winner2 vbench 0 sg13g2_buf_1
Xl_w3 lw3 winner3 vbench 0 sg13g2_buf_1
Xl_w4 lw4 winner4 vbench 0 sg13g2_buf_1
Xl_w5 lw5 winner5 vbench 0 sg13g2_buf_1
Xl_w6 lw6 winner6 vbench 0 sg13g2_buf_1
Xl_w7 lw7 winner7 vbench 0 sg13g2_buf_1
Xl_p0 lp0 passed0 vbench 0 sg13g2_buf_1
Xl_p1 lp1 passed1 vbench 0 sg13g2_buf_1
Xl_p2 lp2 passed2 vbench 0 sg13g2_buf_1
Xl_p3 lp3 passed3 vbench 0 sg13g2_buf_1
Xl_p4 lp4 passed4 vbench 0 sg13g2_buf_1
Xl_p5 lp5 passed5 vbench 0 sg13g2_buf_1
Xl_p6 lp6 passed6 vbench 0 sg13g2_buf_1
Xl_p7 lp7 passed7 vbench 0 sg13g2_buf_1
Xl_no lno no_object vbench 0 sg13g2_buf_1
Xl_done ldone cal_done vbench 0 sg13g2_buf_1
Xl_fail lfail cal_fail vbench 0 sg13g2_buf_1

* The currents are averaged over whole clock periods from 5.875 us, so the raw time points are kept.
.control
save i(vdda) i(vddd) clk pd any p0 p1 p2 p3 p4 p5 p6 p7
+ winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ passed0 passed1 passed2 passed3 passed4 passed5 passed6 passed7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4
tran 20n 10u
set wr_vecnames
set wr_singlescale
wrdata powerdown.dat i(vdda) i(vddd) clk pd any p0 p1 p2 p3 p4 p5 p6 p7
+ winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ passed0 passed1 passed2 passed3 passed4 passed5 passed6 passed7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4
.endc
.end
