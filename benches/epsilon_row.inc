.include circuits/channel.sp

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

* FILTER ROW
* Pixel 0's copy and unit outputs stay apart, each held by its own source below.
Xrow vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 pd code0 code1 code2 code3 code4
+ copy0 node1 node2 node3 node4 node5 node6 node7 unit0 node1 node2 node3 node4 node5 node6 node7
+ vbn pdh vdda vddd 0 filter_row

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
XCnode1 node1 0 cparasitic c=8f
XCnode2 node2 0 cparasitic c=8f
XCnode3 node3 0 cparasitic c=8f
XCnode4 node4 0 cparasitic c=8f
XCnode5 node5 0 cparasitic c=8f
XCnode6 node6 0 cparasitic c=8f
XCnode7 node7 0 cparasitic c=8f
