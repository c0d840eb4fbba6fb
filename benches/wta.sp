Bronze-Spot winner-take-all resolution

* SOLVER
* Sparse, not KLU: each of the 72 sweeps solves a fresh operating point, and with KLU most
* of them ended in ngspice's transient fallback, a run took about 13 minutes and some
* mismatch samples lost their figures (see the note on the WTA operating points).
* Sparse finds every one by gmin stepping, and the run takes about 3 minutes.
* rshunt puts 1 TOhm from every node to ground (pA against the uA of the cells), as in the
* epsilon bench. Without it, KLU lost sweep points at slow_cold with mismatch, even with
* the gating switch's keeper on src.
* Every sweep's first point fails the direct Newton solve and converges by gmin stepping,
* so noopiter skips the direct solve. That saves about 18 % of the iterations of a run,
* with the same lead needed in every slow_cold sample.
.option sparse rshunt=1e12 noopiter

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
* The comparator nodes are forced from their own source, so i(vdda) holds only the circuit.
Vforce force 0 {vdd}
Xbias vdda 0 pd pdb vbn vcn vcp bias

* PIXEL LEVELS
* Each pixel reaches the winner line or the runner-up line through 10 kOhm, and its other
* path is 1 TOhm, so the control loop moves the winner by altering resistors.
Vlevel top 0 1.85
Vlead top runner dc 0 pulse(0 60m 100n 20n 20n 1 2)
Rwin0 top in0 10k
Rrun0 runner in0 1T
Rwin1 top in1 1T
Rrun1 runner in1 10k
Rwin2 top in2 1T
Rrun2 runner in2 10k
Rwin3 top in3 1T
Rrun3 runner in3 10k
Rwin4 top in4 1T
Rrun4 runner in4 10k
Rwin5 top in5 1T
Rrun5 runner in5 10k
Rwin6 top in6 1T
Rrun6 runner in6 10k
Rwin7 top in7 1T
Rrun7 runner in7 10k

* COMPARATOR NODES
* A node tied to vdda through 1 MOhm makes its comparator report an object, and a node
* tied to ground keeps its gating switch open.
Ron0 node0 force 1Meg
Roff0 node0 0 1T
Ron1 node1 force 1Meg
Roff1 node1 0 1T
Ron2 node2 force 1Meg
Roff2 node2 0 1T
Ron3 node3 force 1Meg
Roff3 node3 0 1T
Ron4 node4 force 1Meg
Roff4 node4 0 1T
Ron5 node5 force 1Meg
Roff5 node5 0 1T
Ron6 node6 force 1Meg
Roff6 node6 0 1T
Ron7 node7 force 1Meg
Roff7 node7 0 1T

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
* Each sweep is written to its own file, wta_LEVEL_COUNT_POSITION.dat, for the post script.
* Nets only: the extracted slice renumbers its devices, so device currents come from a
* recorded run with --schematic where a review needs them.
save top runner vcom vddd out0 out1 out2 out3 out4 out5 out6 out7 i(vdda)
set wr_vecnames
set wr_singlescale

foreach level 1.36 1.85 2.4
  alter vlevel dc = $level
  foreach count 8 3 2
    foreach position 0 1 2 3 4 5 6 7

      * CELLS AND WINNER
      * Cells position to position + count - 1 (mod 8) are enabled, and the first one leads.
      foreach k 0 1 2 3 4 5 6 7
        let offset = ($k - $position + 8) % 8
        if offset < $count
          alter ron$k = 1Meg
          alter roff$k = 1T
        else
          alter ron$k = 1T
          alter roff$k = 1Meg
        end
        if offset eq 0
          alter rwin$k = 10k
          alter rrun$k = 1T
        else
          alter rwin$k = 1T
          alter rrun$k = 10k
        end
      end

      * RUNNER-UP SWEEP
      * 2 mV steps: the lead needed is read one step above the last wrong point, and its
      * limits (60 mV, 40 mV stretch) are far coarser, while 72 sweeps a run dominate its time.
      dc vlead 0 80m 2m
      wrdata wta_{$level}_{$count}_{$position}.dat v(top) v(runner) v(vddd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vcom)
      destroy all

      * TRANSIENT CHECK
      * One case steps the runner-ups 60 mV down with a 20 ns edge, starting from a tie.
      if $level eq 1.85
        if $count eq 8
          if $position eq 3
            tran 1n 500n
            let supply = -i(vdda)
            wrdata wta_transient.dat v(runner) v(vddd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) supply
            destroy all
          end
        end
      end
    end
  end
end
.endc

.end
