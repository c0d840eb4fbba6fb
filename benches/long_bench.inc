.include circuits/channel.sp
.include build/logic/logic_xspice.sp

* SOLVER
* The rows are decided at whole-row times, the delays are read on a 10 ns grid and the
* logic's edges come from its own primitives, so reltol 1e-3 holds the decisions of 1e-4
* at about half the cost (channel bench at tt on the extracted slice, 4.8 against 8.7 CPU
* minutes).
* With KLU, a step that fails to converge can leave NaN in every node, and the run then
* stops on 'timestep too small' (see the failure note on that stop). chgtol 1e-15 puts
* the fF nodes of the comparators under truncation-error control, so their flips take
* short steps and rarely fail, and cshunt puts 1 fF on every node.
.option reltol=1e-3 cshunt=1f chgtol=1e-15

* SUPPLIES
* The run starts from zero with uic and ramps the supplies in 100 ns with pd high, as the
* chip powers up. In power-down, mismatch samples of the calibration bench found no
* operating point with KLU, even by the transient fallback.
Vdda vdda 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vddd})

* CLOCK AND POWER-DOWN DRIVE
* Each bench's clksrc and pdsrc reach the logic's input bridges through 1 kOhm.
Rclk clksrc clk 1k
Rpd pdsrc pd 1k

* PIXEL SOURCES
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
* Each output drives one kit buffer's input, 2.3 fF in the kit's Liberty, and its wire.
XCl_w0 winner0 0 cparasitic c=5f
XCl_w1 winner1 0 cparasitic c=5f
XCl_w2 winner2 0 cparasitic c=5f
XCl_w3 winner3 0 cparasitic c=5f
XCl_w4 winner4 0 cparasitic c=5f
XCl_w5 winner5 0 cparasitic c=5f
XCl_w6 winner6 0 cparasitic c=5f
XCl_w7 winner7 0 cparasitic c=5f
XCl_p0 passed0 0 cparasitic c=5f
XCl_p1 passed1 0 cparasitic c=5f
XCl_p2 passed2 0 cparasitic c=5f
XCl_p3 passed3 0 cparasitic c=5f
XCl_p4 passed4 0 cparasitic c=5f
XCl_p5 passed5 0 cparasitic c=5f
XCl_p6 passed6 0 cparasitic c=5f
XCl_p7 passed7 0 cparasitic c=5f
XCl_no no_object 0 cparasitic c=5f
XCl_done cal_done 0 cparasitic c=5f
XCl_fail cal_fail 0 cparasitic c=5f
