Bronze-Spot winner-take-all resolution

* SOLVER
* Sparse, not KLU: with KLU most operating points ended in ngspice's transient fallback,
* and at slow_cold with mismatch some sweep points were lost (see the note on the WTA
* operating points). rshunt puts 1 TOhm from every node to ground, pA against the uA of the
* cells. The first operating point always fails the direct Newton solve, so noopiter skips it.
.option sparse rshunt=1e12 noopiter

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
* The comparator nodes are forced from their own source, so i(vdda) holds only the circuit.
Vforce force 0 {vdd}
Xbias vdda 0 pd pdb vbn vcn vcp bias

* CASES
* One nested DC sweep runs all 72 cases, so that each case starts from the solution of the
* one before. A separate dc per case would start from zero and need gmin stepping every time.
* vcase steps through 8, 3 and 2 enabled cells, position 0 to 7 within each, and the level,
* which runs up at even positions and down at odd ones. The 16 changes of enabled cells flip
* comparators past their fold, and fall back to gmin stepping.
Vcase case 0 0
Bgroup group 0 V = floor(v(case) / 24 + 1 / 48)
Bcount count 0 V = v(group) < 0.5 ? 8 : (v(group) < 1.5 ? 3 : 2)
Bwithin within 0 V = v(case) - 24 * v(group)
Bposition position 0 V = floor(v(within) / 3 + 1 / 6)
Bstep step 0 V = v(within) - 3 * v(position)
Bparity parity 0 V = v(position) - 2 * floor(v(position) / 2 + 1 / 4)
Blevel level 0 V = v(parity) < 0.5 ? v(step) : 2 - v(step)

* PIXEL LEVELS
* vphase 0 to 40 sets the runner-up lead in 2 mV steps, up to 80 mV, or down from it in the
* middle level of a position. Within a position a case then starts with the lead and the
* leading cell of the one before, and only its level changes, since a single step from
* 80 mV back to a tie failed the Newton solve at slow_cold. Point 41 repeats point 40 with
* no slope, as Newton's first step after a case change extrapolates the lead along its
* slope in vphase.
Vphase phase 0 0
Btop top 0 V = v(level) < 0.5 ? 1.36 : (v(level) < 1.5 ? 1.85 : 2.4)
Vlead top lead dc 0 pulse(0 60m 100n 20n 20n 1 2)
Bsweep lead runner V = abs(v(step) - 1) < 0.5 ? 2m * max(40 - v(phase), 0) : 2m * min(v(phase), 40)
Bpixel0 pixel0 0 V = v(position) < 0.5 ? v(top) : v(runner)
Rpixel0 pixel0 in0 10k
Bpixel1 pixel1 0 V = abs(v(position) - 1) < 0.5 ? v(top) : v(runner)
Rpixel1 pixel1 in1 10k
Bpixel2 pixel2 0 V = abs(v(position) - 2) < 0.5 ? v(top) : v(runner)
Rpixel2 pixel2 in2 10k
Bpixel3 pixel3 0 V = abs(v(position) - 3) < 0.5 ? v(top) : v(runner)
Rpixel3 pixel3 in3 10k
Bpixel4 pixel4 0 V = abs(v(position) - 4) < 0.5 ? v(top) : v(runner)
Rpixel4 pixel4 in4 10k
Bpixel5 pixel5 0 V = abs(v(position) - 5) < 0.5 ? v(top) : v(runner)
Rpixel5 pixel5 in5 10k
Bpixel6 pixel6 0 V = abs(v(position) - 6) < 0.5 ? v(top) : v(runner)
Rpixel6 pixel6 in6 10k
Bpixel7 pixel7 0 V = abs(v(position) - 7) < 0.5 ? v(top) : v(runner)
Rpixel7 pixel7 in7 10k

* COMPARATOR NODES
* Cells position to position + count - 1 (mod 8) are enabled. A node pulled to vdda through
* 1 MOhm makes its comparator report an object, and a node pulled to ground keeps its
* gating switch open.
Benable0 enable0 0 V = (v(position) > 0.5 ? 8 : 0) - v(position) < v(count) - 0.5 ? v(force) : 0
Rnode0 enable0 node0 1Meg
Benable1 enable1 0 V = 1 - v(position) + (v(position) > 1.5 ? 8 : 0) < v(count) - 0.5 ? v(force) : 0
Rnode1 enable1 node1 1Meg
Benable2 enable2 0 V = 2 - v(position) + (v(position) > 2.5 ? 8 : 0) < v(count) - 0.5 ? v(force) : 0
Rnode2 enable2 node2 1Meg
Benable3 enable3 0 V = 3 - v(position) + (v(position) > 3.5 ? 8 : 0) < v(count) - 0.5 ? v(force) : 0
Rnode3 enable3 node3 1Meg
Benable4 enable4 0 V = 4 - v(position) + (v(position) > 4.5 ? 8 : 0) < v(count) - 0.5 ? v(force) : 0
Rnode4 enable4 node4 1Meg
Benable5 enable5 0 V = 5 - v(position) + (v(position) > 5.5 ? 8 : 0) < v(count) - 0.5 ? v(force) : 0
Rnode5 enable5 node5 1Meg
Benable6 enable6 0 V = 6 - v(position) + (v(position) > 6.5 ? 8 : 0) < v(count) - 0.5 ? v(force) : 0
Rnode6 enable6 node6 1Meg
Benable7 enable7 0 V = 7 - v(position) + (v(position) > 7.5 ? 8 : 0) < v(count) - 0.5 ? v(force) : 0
Rnode7 enable7 node7 1Meg

* SLICES
Xslice0 in0 node0 vcom obj0 win0 share0 vbn pd vdda 0 slice
Xslice1 in1 node1 vcom obj1 win1 share1 vbn pd vdda 0 slice
Xslice2 in2 node2 vcom obj2 win2 share2 vbn pd vdda 0 slice
Xslice3 in3 node3 vcom obj3 win3 share3 vbn pd vdda 0 slice
Xslice4 in4 node4 vcom obj4 win4 share4 vbn pd vdda 0 slice
Xslice5 in5 node5 vcom obj5 win5 share5 vbn pd vdda 0 slice
Xslice6 in6 node6 vcom obj6 win6 share6 vbn pd vdda 0 slice
Xslice7 in7 node7 vcom obj7 win7 share7 vbn pd vdda 0 slice

* OUTPUTS DOWN TO VDDD
Xdown0 win0 low0 vddd 0 level_down
Xdown1 win1 low1 vddd 0 level_down
Xdown2 win2 low2 vddd 0 level_down
Xdown3 win3 low3 vddd 0 level_down
Xdown4 win4 low4 vddd 0 level_down
Xdown5 win5 low5 vddd 0 level_down
Xdown6 win6 low6 vddd 0 level_down
Xdown7 win7 low7 vddd 0 level_down
Xdown_share0 share0 share_low0 vddd 0 level_down
Xdown_share1 share1 share_low1 vddd 0 level_down
Xdown_share2 share2 share_low2 vddd 0 level_down
Xdown_share3 share3 share_low3 vddd 0 level_down
Xdown_share4 share4 share_low4 vddd 0 level_down
Xdown_share5 share5 share_low5 vddd 0 level_down
Xdown_share6 share6 share_low6 vddd 0 level_down
Xdown_share7 share7 share_low7 vddd 0 level_down
Xload0 out0 low0 vddd 0 sg13g2_buf_1
Xload1 out1 low1 vddd 0 sg13g2_buf_1
Xload2 out2 low2 vddd 0 sg13g2_buf_1
Xload3 out3 low3 vddd 0 sg13g2_buf_1
Xload4 out4 low4 vddd 0 sg13g2_buf_1
Xload5 out5 low5 vddd 0 sg13g2_buf_1
Xload6 out6 low6 vddd 0 sg13g2_buf_1
Xload7 out7 low7 vddd 0 sg13g2_buf_1

* WIRE LOADS
* vcom and the slice's share of each node come with the slice's extraction.
XCvbn vbn 0 cparasitic c=100f
XCin0 in0 0 cparasitic c=20f
XCin1 in1 0 cparasitic c=20f
XCin2 in2 0 cparasitic c=20f
XCin3 in3 0 cparasitic c=20f
XCin4 in4 0 cparasitic c=20f
XCin5 in5 0 cparasitic c=20f
XCin6 in6 0 cparasitic c=20f
XCin7 in7 0 cparasitic c=20f
XCnode0 node0 0 cparasitic c=8f
XCnode1 node1 0 cparasitic c=8f
XCnode2 node2 0 cparasitic c=8f
XCnode3 node3 0 cparasitic c=8f
XCnode4 node4 0 cparasitic c=8f
XCnode5 node5 0 cparasitic c=8f
XCnode6 node6 0 cparasitic c=8f
XCnode7 node7 0 cparasitic c=8f
XCobj0 obj0 0 cparasitic c=10f
XCobj1 obj1 0 cparasitic c=10f
XCobj2 obj2 0 cparasitic c=10f
XCobj3 obj3 0 cparasitic c=10f
XCobj4 obj4 0 cparasitic c=10f
XCobj5 obj5 0 cparasitic c=10f
XCobj6 obj6 0 cparasitic c=10f
XCobj7 obj7 0 cparasitic c=10f
XCwin0 win0 0 cparasitic c=10f
XCwin1 win1 0 cparasitic c=10f
XCwin2 win2 0 cparasitic c=10f
XCwin3 win3 0 cparasitic c=10f
XCwin4 win4 0 cparasitic c=10f
XCwin5 win5 0 cparasitic c=10f
XCwin6 win6 0 cparasitic c=10f
XCwin7 win7 0 cparasitic c=10f
XCshare0 share0 0 cparasitic c=10f
XCshare1 share1 0 cparasitic c=10f
XCshare2 share2 0 cparasitic c=10f
XCshare3 share3 0 cparasitic c=10f
XCshare4 share4 0 cparasitic c=10f
XCshare5 share5 0 cparasitic c=10f
XCshare6 share6 0 cparasitic c=10f
XCshare7 share7 0 cparasitic c=10f

.control
* Nets only: the extracted slice renumbers its devices, so device currents come from a
* recorded run with --schematic where a review needs them.
save top runner vcom vddd out0 out1 out2 out3 out4 out5 out6 out7 i(vdda)
set wr_vecnames
set wr_singlescale

* RUNNER-UP SWEEPS
* 2 mV steps: the lead needed is read one step above the last wrong point, and its limits
* (60 mV, 40 mV stretch) are far coarser.
dc vphase 0 41 1 vcase 0 71 1

* ONE FILE A CASE
* The 41 points of each case go to wta_LEVEL_COUNT_POSITION.dat with the lead rising, in
* vcase's order.
set sweeps = $curplot
let first = 0
foreach count 8 3 2
  foreach position 0 1 2 3 4 5 6 7
    setplot $sweeps
    let odd = $position % 2
    if odd eq 0
      set levels = ( 1.36 1.85 2.4 )
    else
      set levels = ( 2.4 1.85 1.36 )
    end
    let step = 0
    foreach level $levels
      setplot $sweeps
      let last = first + 40
      if step eq 1
        set from = "$&last"
        set to = "$&first"
      else
        set from = "$&first"
        set to = "$&last"
      end
      let first = first + 42
      let step = step + 1
      setplot new
      let top = {$sweeps}.top[$from,$to]
      let runner = {$sweeps}.runner[$from,$to]
      let vddd = {$sweeps}.vddd[$from,$to]
      let vcom = {$sweeps}.vcom[$from,$to]
      let out0 = {$sweeps}.out0[$from,$to]
      let out1 = {$sweeps}.out1[$from,$to]
      let out2 = {$sweeps}.out2[$from,$to]
      let out3 = {$sweeps}.out3[$from,$to]
      let out4 = {$sweeps}.out4[$from,$to]
      let out5 = {$sweeps}.out5[$from,$to]
      let out6 = {$sweeps}.out6[$from,$to]
      let out7 = {$sweeps}.out7[$from,$to]
      let lead = top - runner
      setscale lead
      wrdata wta_{$level}_{$count}_{$position}.dat top runner vddd out0 out1 out2 out3 out4 out5 out6 out7 vcom
      destroy $curplot
    end
  end
end
destroy all

* TRANSIENT CHECK
* Case 10 is 1.85 V with eight cells enabled and cell 3 leading, at a tie for vphase 40.
* The runner-ups step 60 mV down with a 20 ns edge.
alter vcase dc = 10
alter vphase dc = 40
tran 1n 500n
let supply = -i(vdda)
wrdata wta_transient.dat v(runner) v(vddd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) supply
.endc

.end
