* release: an object at a bright background, then that background alone, at a held code

.include circuits/channel.sp

* SOLVER
* As in the long benches: a start from zero with the supplies ramping under pd, short
* steps through the comparators' flips, and the trtol that their XSPICE logic sets.
.option reltol=1e-3 cshunt=1f chgtol=1e-15 trtol=1

* SUPPLIES AND POWER-DOWN
Vdda vdda 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vddd})
Vpd pdsrc 0 pwl(0 0 100n {vddd} 0.5u {vddd} 0.501u 0)
Rpd pdsrc pd 1k

* HELD CODE
* Code 2, the least that a calibration can leave, and the least epsilon at a given
* background. Each bit comes through 1 kOhm, as from the logic.
Vcode1 code_on 0 pwl(0 0 100n {vddd})
Rcode0 0 code0 1k
Rcode1 code_on code1 1k
Rcode2 0 code2 1k
Rcode3 0 code3 1k
Rcode4 0 code4 1k

* PIXELS
* The 2.2 V background alone until 2.5 us, pixel 6 150 mV above it until 4 us, then
* the background alone again.
Vp0 p0 0 2.2
Vp1 p1 0 2.2
Vp2 p2 0 2.2
Vp3 p3 0 2.2
Vp4 p4 0 2.2
Vp5 p5 0 2.2
Vp6 p6 0 pwl(0 2.2 2.5u 2.2 2.52u 2.35 4u 2.35 4.02u 2.2)
Vp7 p7 0 2.2
Rp0 p0 vin0 10k
Rp1 p1 vin1 10k
Rp2 p2 vin2 10k
Rp3 p3 vin3 10k
Rp4 p4 vin4 10k
Rp5 p5 vin5 10k
Rp6 p6 vin6 10k
Rp7 p7 vin7 10k

* CHANNEL
Xchannel vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 pd code0 code1 code2 code3 code4
+ obj0 obj1 obj2 obj3 obj4 obj5 obj6 obj7 win0 win1 win2 win3 win4 win5 win6 win7
+ share0 share1 share2 share3 share4 share5 share6 share7 any
+ vdda vddd 0 channel

* OUTPUT LOADS
* Each output drives the logic's input, 5 fF as in the long benches.
XCobj0 obj0 0 cparasitic c=5f
XCobj1 obj1 0 cparasitic c=5f
XCobj2 obj2 0 cparasitic c=5f
XCobj3 obj3 0 cparasitic c=5f
XCobj4 obj4 0 cparasitic c=5f
XCobj5 obj5 0 cparasitic c=5f
XCobj6 obj6 0 cparasitic c=5f
XCobj7 obj7 0 cparasitic c=5f
XCwin0 win0 0 cparasitic c=5f
XCwin1 win1 0 cparasitic c=5f
XCwin2 win2 0 cparasitic c=5f
XCwin3 win3 0 cparasitic c=5f
XCwin4 win4 0 cparasitic c=5f
XCwin5 win5 0 cparasitic c=5f
XCwin6 win6 0 cparasitic c=5f
XCwin7 win7 0 cparasitic c=5f
XCshare0 share0 0 cparasitic c=5f
XCshare1 share1 0 cparasitic c=5f
XCshare2 share2 0 cparasitic c=5f
XCshare3 share3 0 cparasitic c=5f
XCshare4 share4 0 cparasitic c=5f
XCshare5 share5 0 cparasitic c=5f
XCshare6 share6 0 cparasitic c=5f
XCshare7 share7 0 cparasitic c=5f
XCany any 0 cparasitic c=5f

.control
save any obj0 obj1 obj2 obj3 obj4 obj5 obj6 obj7 win0 win1 win2 win3 win4 win5 win6 win7 p0 p1 p2 p3 p4 p5 p6 p7
tran 10n 5.5u uic
linearize
set wr_vecnames
set wr_singlescale
wrdata release.dat any obj0 obj1 obj2 obj3 obj4 obj5 obj6 obj7 win0 win1 win2 win3 win4 win5 win6 win7 p0 p1 p2 p3 p4 p5 p6 p7
.endc
.end
