* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* PIXELS, PIXEL 0 RAMPED ABOVE THE BACKGROUND
Vbg bgsrc 0 1.5
Vramp ramp bgsrc 0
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
Vc0 csrc0 0 0
Vc1 csrc1 0 0
Vc2 csrc2 0 0
Vc3 csrc3 0 0
Vc4 csrc4 0 0
Xdrv_pd pd pdsrc vddd 0 sg13g2_buf_1
Xdrv0 code0 csrc0 vddd 0 sg13g2_buf_1
Xdrv1 code1 csrc1 vddd 0 sg13g2_buf_1
Xdrv2 code2 csrc2 vddd 0 sg13g2_buf_1
Xdrv3 code3 csrc3 vddd 0 sg13g2_buf_1
Xdrv4 code4 csrc4 vddd 0 sg13g2_buf_1

* CONTROL UP TO 3.3 V
* The blocks below repeat circuits/channel.sp without slice 0, so a change there must be made here too.
Xup_pd pd pdh pdbh vddd vdda 0 level_up
Xup_code0 code0 ch0 chb0 vddd vdda 0 level_up
Xup_code1 code1 ch1 chb1 vddd vdda 0 level_up
Xup_code2 code2 ch2 chb2 vddd vdda 0 level_up
Xup_code3 code3 ch3 chb3 vddd vdda 0 level_up
Xup_code4 code4 ch4 chb4 vddd vdda 0 level_up

* BIAS
Xbias vdda 0 pdh pdbh vbn vcn vcp bias

* V-TO-I CONVERTERS
Xvtoi0 vin0 bank copy0 rep vcp pdbh vdda 0 vtoi
Xvtoi1 vin1 bank node1 rep vcp pdbh vdda 0 vtoi
Xvtoi2 vin2 bank node2 rep vcp pdbh vdda 0 vtoi
Xvtoi3 vin3 bank node3 rep vcp pdbh vdda 0 vtoi
Xvtoi4 vin4 bank node4 rep vcp pdbh vdda 0 vtoi
Xvtoi5 vin5 bank node5 rep vcp pdbh vdda 0 vtoi
Xvtoi6 vin6 bank node6 rep vcp pdbh vdda 0 vtoi
Xvtoi7 vin7 bank node7 rep vcp pdbh vdda 0 vtoi

* AVERAGE AND EPSILON
Xaverage unit0 node1 node2 node3 node4 node5 node6 node7 bank rep epsb vcn pdh pdbh vdda 0 average
Xdac ch0 ch1 ch2 ch3 ch4 epsb bank pdbh vdda 0 eps_dac

* HELD OUTPUTS OF PIXEL 0
* The copy and the unit each get a source, because one source on the joined node would
* read the clamp followers instead of the mirrors. The control section moves both to the
* comparator's balance level before the sweeps.
Vcopy copy0 0 {vdd/2}
Vunit unit0 0 {vdd/2}

* OTHER PIXELS, TERMINATED BY THEIR SLICES
Xslice1 vin1 node1 vcom objh1 winh1 shareh1 vbn pdh vdda 0 slice
Xslice2 vin2 node2 vcom objh2 winh2 shareh2 vbn pdh vdda 0 slice
Xslice3 vin3 node3 vcom objh3 winh3 shareh3 vbn pdh vdda 0 slice
Xslice4 vin4 node4 vcom objh4 winh4 shareh4 vbn pdh vdda 0 slice
Xslice5 vin5 node5 vcom objh5 winh5 shareh5 vbn pdh vdda 0 slice
Xslice6 vin6 node6 vcom objh6 winh6 shareh6 vbn pdh vdda 0 slice
Xslice7 vin7 node7 vcom objh7 winh7 shareh7 vbn pdh vdda 0 slice

* WIRE LOADS
XCvin0 vin0 0 cparasitic c=20f
XCvin1 vin1 0 cparasitic c=20f
XCvin2 vin2 0 cparasitic c=20f
XCvin3 vin3 0 cparasitic c=20f
XCvin4 vin4 0 cparasitic c=20f
XCvin5 vin5 0 cparasitic c=20f
XCvin6 vin6 0 cparasitic c=20f
XCvin7 vin7 0 cparasitic c=20f
XCnode1 node1 0 cparasitic c=8f
XCnode2 node2 0 cparasitic c=8f
XCnode3 node3 0 cparasitic c=8f
XCnode4 node4 0 cparasitic c=8f
XCnode5 node5 0 cparasitic c=8f
XCnode6 node6 0 cparasitic c=8f
XCnode7 node7 0 cparasitic c=8f
XCbank bank 0 cparasitic c=40f
XCrep rep 0 cparasitic c=30f
XCepsb epsb 0 cparasitic c=20f
XCvbn vbn 0 cparasitic c=100f
XCvcn vcn 0 cparasitic c=60f
XCvcp vcp 0 cparasitic c=60f
XCpdh pdh 0 cparasitic c=100f
XCpdbh pdbh 0 cparasitic c=100f
XCcode0 ch0 0 cparasitic c=10f
XCcode1 ch1 0 cparasitic c=10f
XCcode2 ch2 0 cparasitic c=10f
XCcode3 ch3 0 cparasitic c=10f
XCcode4 ch4 0 cparasitic c=10f
