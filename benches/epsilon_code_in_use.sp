* epsilon_code_in_use: epsilon at the calibrated trim code 3 against vdda
.include benches/epsilon_row.inc

.control
* Code 3 is the calibration's result at 3.3 V, tt. Sweeps 0 to 2 run at the corner's vdda
* and are echoed as records. Sweeps 3 and 4 run at 3.3 V, as the reference for the change
* of dark epsilon and its LSB. The sweep steps 1 mV against an LSB of about 4.8 mV.
let codes = vector(5)
let codes[0] = 3
let codes[1] = 3
let codes[2] = 3
let codes[3] = 3
let codes[4] = 31
let levels = vector(5)
let levels[0] = 1.3
let levels[1] = 1.5
let levels[2] = 2.2
let levels[3] = 1.3
let levels[4] = 1.3
let isweep = 0
while isweep < 5
  if isweep = 3
    alterparam vdd = 3.3
  end
  let code = codes[isweep]
  let level = levels[isweep]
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
  alterparam bg = $&level
  reset
  let start = level
  let stop = level + 0.012*code + 0.05
  dc Vramp $&start $&stop 1m
  let trip = -1
  meas dc trip when v(obj0)=0.6 rise=1
  let vds = v(xchannel.epsb)[0] - v(xchannel.rep)[0]
  let supply = v(vdda)[0]
  echo "vdda_sweep$&isweep = $&supply"
  if isweep < 3
    echo "record code $&code background $&level trip $&trip sweep_end $&stop vds $&vds"
  else
    echo "reference code $&code background $&level trip $&trip sweep_end $&stop vds $&vds"
  end
  setplot const
  destroy all
  let isweep = isweep + 1
end
.endc
.end
