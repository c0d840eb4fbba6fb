* epsilon: filter threshold against background at trim codes 2, 3, 4, 16 and 31
.include benches/epsilon_row.inc
.csparam logic = {vddd}

.control
* HOLD LEVEL
* At code 0 a uniform row leaves almost no net current on a comparator node, so the other
* pixels' nodes settle at the comparator's balance. The flip sweeps at tt, slow_cold and
* fast_hot had node0 within 5 mV of that level just before every flip (1.525, 1.093 and
* 1.933 V), and 100 mV of hold level moves a switching point by at most 0.13 mV.
alter vbg dc = 1.5
op
let balance = v(node1)
set hold = "$&balance"
echo "hold $hold"
alter vcopy dc = $hold
alter vunit dc = $hold
setplot const
destroy all

* Code 2 is the code in use on a channel whose code 0 holds the dark frame.
let codes = vector(5)
let codes[0] = 2
let codes[1] = 3
let codes[2] = 4
let codes[3] = 16
let codes[4] = 31
let levels = vector(3)
let levels[0] = 1.3
let levels[1] = 1.5
let levels[2] = 2.2
let icode = 0
while icode < 5

  * TRIM CODE
  let code = codes[icode]
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*b4
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let bit = b0*logic
  alter vc0 dc = $&bit
  let bit = b1*logic
  alter vc1 dc = $&bit
  let bit = b2*logic
  alter vc2 dc = $&bit
  let bit = b3*logic
  alter vc3 dc = $&bit
  let bit = b4*logic
  alter vc4 dc = $&bit

  * SWEEP
  * The background steps 0.1 V from 1.3 to 2.2 V around the ramp, so each code has a
  * single fresh operating point. A fresh one for each background failed at shifter_low_high.
  * The copy's surplus over the unit is smooth, so 10 mV ramp steps interpolate the
  * switching point to within 0.01 mV of a 0.25 mV sweep.
  let span = 0.012*code + 0.05
  dc Vramp 0 $&span 10m Vbg 1.3 2.2 0.1
  let surplus = i(vcopy) + i(vunit)
  let ramp_points = floor(length(surplus)/10)

  * BLOCK CHECK
  * meas counts rising zeros over the whole nested sweep, so the k-th one belongs to the
  * k-th background only if the surplus rises from below zero to above it in every block.
  let blocks_ok = 1
  if length(surplus) <> 10*ramp_points
    let blocks_ok = 0
  end
  let iblock = 0
  while iblock < 10
    let first = iblock*ramp_points
    let last = first + ramp_points - 1
    if surplus[first] >= 0 | surplus[last] <= 0
      let blocks_ok = 0
    end
    let point = first + 1
    while point <= last
      if surplus[point] <= surplus[point - 1]
        let blocks_ok = 0
      end
      let point = point + 1
    end
    let iblock = iblock + 1
  end

  * SWITCHING POINTS
  let ilevel = 0
  while ilevel < 3
    let level = levels[ilevel]
    let block = floor((level - 1.3)/0.1 + 0.5)
    let rising = block + 1
    let offset = -1
    meas dc offset when surplus=0 rise=$&rising
    let trip = -1
    if blocks_ok = 1 & offset >= 0
      let trip = level + offset
    end
    let first = block*ramp_points
    let vds = v(xrow.epsb)[first] - v(xrow.rep)[first]
    let stop = level + span
    echo "record code $&code background $&level trip $&trip sweep_end $&stop vds $&vds"
    let ilevel = ilevel + 1
  end
  setplot const
  destroy all
  let icode = icode + 1
end
.endc
.end
