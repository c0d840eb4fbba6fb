* epsilon: filter threshold against background at trim codes 4, 16 and 31
.include circuits/channel.sp
.param bg=1.5 c0=0 c1=0 c2=1 c3=0 c4=0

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

.control
* Each trip level is echoed as a record that the bench's post script reads from run.log.
let codes = vector(3)
let codes[0] = 4
let codes[1] = 16
let codes[2] = 31
let levels = vector(3)
let levels[0] = 1.3
let levels[1] = 1.5
let levels[2] = 2.2
let icode = 0
while icode < 3
  let code = codes[icode]
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*b4
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  let ilevel = 0
  while ilevel < 3
    let level = levels[ilevel]
    alterparam bg = $&level
    reset
    let start = level
    let stop = level + 0.012*code + 0.05
    dc Vramp $&start $&stop 0.5m
    let trip = -1
    meas dc trip when v(obj0)=0.6 rise=1
    let vds = v(xchannel.epsb)[0] - v(xchannel.rep)[0]
    let stop = stop
    echo "record code $&code background $&level trip $&trip sweep_end $&stop vds $&vds"
    setplot const
    destroy all
    let ilevel = ilevel + 1
  end
  let icode = icode + 1
end
.endc
.end
