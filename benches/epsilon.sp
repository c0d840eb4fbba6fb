* epsilon: filter threshold against background at trim codes 4, 16 and 31
.include benches/epsilon_row.inc

.control
* Each trip level is echoed as a record that the bench's post script reads from run.log.
* The sweep steps 1 mV against an LSB of about 4.8 mV at the dark level.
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
    dc Vramp $&start $&stop 1m
    let trip = -1
    meas dc trip when v(obj0)=0.6 rise=1
    let vds = v(xchannel.epsb)[0] - v(xchannel.rep)[0]
    echo "record code $&code background $&level trip $&trip sweep_end $&stop vds $&vds"
    setplot const
    destroy all
    let ilevel = ilevel + 1
  end
  let icode = icode + 1
end
.endc
.end
