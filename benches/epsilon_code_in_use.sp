* epsilon_code_in_use: epsilon at the calibrated trim code 2 against vdda
.include benches/epsilon_row.inc
.csparam logic = {vddd}

.control
* Code 2 is the calibration's result at 3.3 V, tt. The records run at the corner's vdda.
* The references (code 2 and code 31 at 1.3 V) run at 3.3 V, for the change of dark
* epsilon and its LSB. The hold level is taken as in the epsilon bench, once at each
* supply, because the comparator's balance follows vdda.

* HOLD LEVEL AT THE CORNER'S VDDA
alter vbg dc = 1.5
op
let balance = v(node1)
set hold = "$&balance"
echo "hold $hold"
alter vcopy dc = $hold
alter vunit dc = $hold
setplot const
destroy all

* CODE 2, BACKGROUND STEPPED AROUND THE RAMP
alter vc1 dc = $&logic
let span = 0.012*2 + 0.05
dc Vramp 0 $&span 10m Vbg 1.3 2.2 0.1
let surplus = i(vcopy) + i(vunit)
let ramp_points = floor(length(surplus)/10)
let supply = v(vdda)[0]
echo "vdda_records = $&supply"

* BLOCK CHECK
* As in the epsilon bench, the k-th rising zero is the k-th background's only if the
* surplus rises from below zero to above it in every block.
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

* RECORDS
let levels = vector(3)
let levels[0] = 1.3
let levels[1] = 1.5
let levels[2] = 2.2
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
  echo "record code 2 background $&level trip $&trip sweep_end $&stop vds $&vds"
  let ilevel = ilevel + 1
end
setplot const
destroy all

* HOLD LEVEL AT 3.3 V
alter vdda dc = 3.3
alter vc0 dc = 0
alter vc1 dc = 0
alter vbg dc = 1.5
op
let balance = v(node1)
set hold = "$&balance"
echo "hold $hold"
alter vcopy dc = $hold
alter vunit dc = $hold
setplot const
destroy all

* REFERENCES AT 3.3 V AND 1.3 V
alter vbg dc = 1.3
let codes = vector(2)
let codes[0] = 2
let codes[1] = 31
let icode = 0
while icode < 2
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
  let span = 0.012*code + 0.05
  dc Vramp 0 $&span 10m
  let surplus = i(vcopy) + i(vunit)
  let offset = -1
  meas dc offset when surplus=0 rise=1
  let trip = -1
  if offset >= 0
    let trip = 1.3 + offset
  end
  let vds = v(xrow.epsb)[0] - v(xrow.rep)[0]
  let stop = 1.3 + span
  let supply = v(vdda)[0]
  echo "vdda_reference$&icode = $&supply"
  echo "reference code $&code background 1.3 trip $&trip sweep_end $&stop vds $&vds"
  setplot const
  destroy all
  let icode = icode + 1
end
.endc
.end
