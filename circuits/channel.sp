.subckt filter_row vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 pd code0 code1 code2 code3 code4 copy0 copy1 copy2 copy3 copy4 copy5 copy6 copy7 unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 vbn pdh vdda vddd vss

* CONTROL UP TO 3.3 V
Xup_pd pd pdh pdbh vddd vdda vss level_up
Xup_code0 code0 ch0 chb0 vddd vdda vss level_up
Xup_code1 code1 ch1 chb1 vddd vdda vss level_up
Xup_code2 code2 ch2 chb2 vddd vdda vss level_up
Xup_code3 code3 ch3 chb3 vddd vdda vss level_up
Xup_code4 code4 ch4 chb4 vddd vdda vss level_up

* BIAS
Xbias vdda vss pdh pdbh vbn vcn vcp bias

* V-TO-I CONVERTERS
Xvtoi0 vin0 bank copy0 rep vcp pdbh vdda vss vtoi
Xvtoi1 vin1 bank copy1 rep vcp pdbh vdda vss vtoi
Xvtoi2 vin2 bank copy2 rep vcp pdbh vdda vss vtoi
Xvtoi3 vin3 bank copy3 rep vcp pdbh vdda vss vtoi
Xvtoi4 vin4 bank copy4 rep vcp pdbh vdda vss vtoi
Xvtoi5 vin5 bank copy5 rep vcp pdbh vdda vss vtoi
Xvtoi6 vin6 bank copy6 rep vcp pdbh vdda vss vtoi
Xvtoi7 vin7 bank copy7 rep vcp pdbh vdda vss vtoi

* AVERAGE AND EPSILON
Xaverage unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 bank rep epsb vcn pdh pdbh vdda vss average
Xdac ch0 ch1 ch2 ch3 ch4 epsb bank pdbh vdda vss eps_dac

* WIRE LOADS
XCvin0 vin0 vss cparasitic c=20f
XCvin1 vin1 vss cparasitic c=20f
XCvin2 vin2 vss cparasitic c=20f
XCvin3 vin3 vss cparasitic c=20f
XCvin4 vin4 vss cparasitic c=20f
XCvin5 vin5 vss cparasitic c=20f
XCvin6 vin6 vss cparasitic c=20f
XCvin7 vin7 vss cparasitic c=20f
XCbank bank vss cparasitic c=40f
XCrep rep vss cparasitic c=30f
XCepsb epsb vss cparasitic c=20f
XCvbn vbn vss cparasitic c=100f
XCvcn vcn vss cparasitic c=60f
XCvcp vcp vss cparasitic c=60f
XCpdh pdh vss cparasitic c=100f
XCpdbh pdbh vss cparasitic c=100f
XCcode0 ch0 vss cparasitic c=10f
XCcode1 ch1 vss cparasitic c=10f
XCcode2 ch2 vss cparasitic c=10f
XCcode3 ch3 vss cparasitic c=10f
XCcode4 ch4 vss cparasitic c=10f
.ends filter_row

.subckt channel vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 pd code0 code1 code2 code3 code4 obj0 obj1 obj2 obj3 obj4 obj5 obj6 obj7 win0 win1 win2 win3 win4 win5 win6 win7 share0 share1 share2 share3 share4 share5 share6 share7 any vdda vddd vss

* FILTER ROW
* Each pixel's copy and unit outputs meet on its comparator node.
Xrow vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 pd code0 code1 code2 code3 code4 node0 node1 node2 node3 node4 node5 node6 node7
+ node0 node1 node2 node3 node4 node5 node6 node7 vbn pdh vdda vddd vss filter_row

* SLICES
Xslice0 vin0 node0 vcom objh0 winh0 shareh0 vbn pdh vdda vss slice
Xslice1 vin1 node1 vcom objh1 winh1 shareh1 vbn pdh vdda vss slice
Xslice2 vin2 node2 vcom objh2 winh2 shareh2 vbn pdh vdda vss slice
Xslice3 vin3 node3 vcom objh3 winh3 shareh3 vbn pdh vdda vss slice
Xslice4 vin4 node4 vcom objh4 winh4 shareh4 vbn pdh vdda vss slice
Xslice5 vin5 node5 vcom objh5 winh5 shareh5 vbn pdh vdda vss slice
Xslice6 vin6 node6 vcom objh6 winh6 shareh6 vbn pdh vdda vss slice
Xslice7 vin7 node7 vcom objh7 winh7 shareh7 vbn pdh vdda vss slice

* OBJECT FLAG
Xor objh0 objh1 objh2 objh3 objh4 objh5 objh6 objh7 anyh vdda vss or8

* OUTPUTS DOWN TO VDDD
Xdown_obj0 objh0 obj0 vddd vss level_down
Xdown_obj1 objh1 obj1 vddd vss level_down
Xdown_obj2 objh2 obj2 vddd vss level_down
Xdown_obj3 objh3 obj3 vddd vss level_down
Xdown_obj4 objh4 obj4 vddd vss level_down
Xdown_obj5 objh5 obj5 vddd vss level_down
Xdown_obj6 objh6 obj6 vddd vss level_down
Xdown_obj7 objh7 obj7 vddd vss level_down
Xdown_win0 winh0 win0 vddd vss level_down
Xdown_win1 winh1 win1 vddd vss level_down
Xdown_win2 winh2 win2 vddd vss level_down
Xdown_win3 winh3 win3 vddd vss level_down
Xdown_win4 winh4 win4 vddd vss level_down
Xdown_win5 winh5 win5 vddd vss level_down
Xdown_win6 winh6 win6 vddd vss level_down
Xdown_win7 winh7 win7 vddd vss level_down
Xdown_share0 shareh0 share0 vddd vss level_down
Xdown_share1 shareh1 share1 vddd vss level_down
Xdown_share2 shareh2 share2 vddd vss level_down
Xdown_share3 shareh3 share3 vddd vss level_down
Xdown_share4 shareh4 share4 vddd vss level_down
Xdown_share5 shareh5 share5 vddd vss level_down
Xdown_share6 shareh6 share6 vddd vss level_down
Xdown_share7 shareh7 share7 vddd vss level_down
Xdown_any anyh any vddd vss level_down

* WIRE LOADS
* vcom and the slice's share of each node are drawn in the slice and come with its extraction.
XCnode0 node0 vss cparasitic c=8f
XCnode1 node1 vss cparasitic c=8f
XCnode2 node2 vss cparasitic c=8f
XCnode3 node3 vss cparasitic c=8f
XCnode4 node4 vss cparasitic c=8f
XCnode5 node5 vss cparasitic c=8f
XCnode6 node6 vss cparasitic c=8f
XCnode7 node7 vss cparasitic c=8f
XCobj0 objh0 vss cparasitic c=10f
XCwin0 winh0 vss cparasitic c=10f
XCobj1 objh1 vss cparasitic c=10f
XCwin1 winh1 vss cparasitic c=10f
XCobj2 objh2 vss cparasitic c=10f
XCwin2 winh2 vss cparasitic c=10f
XCobj3 objh3 vss cparasitic c=10f
XCwin3 winh3 vss cparasitic c=10f
XCobj4 objh4 vss cparasitic c=10f
XCwin4 winh4 vss cparasitic c=10f
XCobj5 objh5 vss cparasitic c=10f
XCwin5 winh5 vss cparasitic c=10f
XCobj6 objh6 vss cparasitic c=10f
XCwin6 winh6 vss cparasitic c=10f
XCobj7 objh7 vss cparasitic c=10f
XCwin7 winh7 vss cparasitic c=10f
XCshare0 shareh0 vss cparasitic c=10f
XCshare1 shareh1 vss cparasitic c=10f
XCshare2 shareh2 vss cparasitic c=10f
XCshare3 shareh3 vss cparasitic c=10f
XCshare4 shareh4 vss cparasitic c=10f
XCshare5 shareh5 vss cparasitic c=10f
XCshare6 shareh6 vss cparasitic c=10f
XCshare7 shareh7 vss cparasitic c=10f
XCanyh anyh vss cparasitic c=20f
.ends channel
