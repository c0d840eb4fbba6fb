.include circuits/channel.sp
.param bg=1.5 c0=0 c1=0 c2=1 c3=0 c4=0

* SOLVER
* rshunt puts 1 TOhm from every node to ground, a few pA against the nA of the row.
* Without it KLU found no operating point at slow_cold, even with the gating switch's
* keeper on src, and the node that needs it has not been found yet.
* A flip moves vcom from ground to about 1.3 V as the ramped pixel's cell joins it, which takes
* more Newton iterations than the default 50 a sweep point (itl2).
* The comparator's DC curve folds back at its trip, so every sweep solves a fresh
* operating point at the flip. Since the gating switch got its src keeper, some of those
* fail gmin and source stepping and come from ngspice's transient fallback (four of nine
* at slow_cold, one at fast_hot). The ratios and LSBs equal those of the runs before it.
.option rshunt=1e12 itl1=500 itl2=500

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* PIXELS, RAMPED PIXEL 0
Vramp ramp 0 1.5
Vbg bgsrc 0 {bg}
Rin0 ramp vin0 10k
Rin1 bgsrc vin1 10k
Rin2 bgsrc vin2 10k
Rin3 bgsrc vin3 10k
Rin4 bgsrc vin4 10k
Rin5 bgsrc vin5 10k
Rin6 bgsrc vin6 10k
Rin7 bgsrc vin7 10k

* CONTROL FROM KIT CELLS
Vpd pdsrc 0 0
Vc0 csrc0 0 {c0*vddd}
Vc1 csrc1 0 {c1*vddd}
Vc2 csrc2 0 {c2*vddd}
Vc3 csrc3 0 {c3*vddd}
Vc4 csrc4 0 {c4*vddd}
Xdrv_pd pd pdsrc vddd 0 sg13g2_buf_1
Xdrv0 code0 csrc0 vddd 0 sg13g2_buf_1
Xdrv1 code1 csrc1 vddd 0 sg13g2_buf_1
Xdrv2 code2 csrc2 vddd 0 sg13g2_buf_1
Xdrv3 code3 csrc3 vddd 0 sg13g2_buf_1
Xdrv4 code4 csrc4 vddd 0 sg13g2_buf_1

* CHANNEL AND OUTPUT LOADS
Xchannel vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 pd code0 code1 code2 code3 code4
+ obj0 obj1 obj2 obj3 obj4 obj5 obj6 obj7 win0 win1 win2 win3 win4 win5 win6 win7
+ share0 share1 share2 share3 share4 share5 share6 share7 any
+ vdda vddd 0 channel
Xload0 pass0 obj0 vddd 0 sg13g2_buf_1
Xload_any flag any vddd 0 sg13g2_buf_1
