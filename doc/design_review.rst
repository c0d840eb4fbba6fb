Design review
=============

The channel plan was reviewed before design by reviewers who had no part in it, and a second reading of the plan followed once the first cut stood. The tables below keep each fault that they found, in our own words, with the bench or run that covers it and whether that run passes now. "Passes now" refers to the whole sign-off run named in the README's results, on the schematic with the kit's wire loads. A figure for one row change of the delay bench (low to high background, the runner-up change) comes from `signoff sim signoff/bronze_spot.toml delay --corner tt --samples 0` on the same schematic, since the sign-off table keeps only the worst change.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes now
   * - 1
     - A PMOS current-source load in the WTA cell clamps the winner, so in the low-background row the runner-up also wins unless the lead is about n U_T ln 7 (65 to 78 mV).
     - serious
     - PMOS diode load whose mirrored copy is compared with about a quarter of the summed tail. The lead needed drops to n U_T ln(7/3).
     - wta bench with all eight, three and two cells enabled
     - yes: 46 mV worst at fast_hot, 40 mV at tt, 32 mV at slow_cold, eight samples each, against 60 mV
   * - 2
     - A degenerated V-to-I copy pulling the comparator node down leaves saturation near V_in - V_T. A 2.35 V object stops the node near the inverter trip, so it is missed and the inverter draws crowbar current.
     - serious
     - One V-to-I device feeds a PMOS diode, and each comparator node sits between a cascoded PMOS copy and a cascoded NMOS unit copy of the bank.
     - high-background row of the channel bench; a slice level check at 2.4 V at fast_hot
     - the channel bench's bright_spot row (a 2.4 V spot on a dark row, its node and both mirror outputs at the top of their range) holds at tt, slow_cold and fast_hot on the extracted slice (`signoff sim signoff/bronze_spot.toml channel --corner CORNER --samples 0`)
   * - 3
     - Channel-length modulation in the bank makes the unit copy run high at the trip, which adds epsilon at 2.2 V and drops the ratio at code 4 to 1.35.
     - serious
     - Cascoded bank and unit outputs, with l = 1 um cascodes (see the note on the epsilon ratio lost to short cascodes).
     - epsilon bench at code 4 at every corner
     - ratio at code 4 of 1.921 at tt, 2.260 at slow_cold and 1.745 at fast_hot, 1.832, 2.103 and 1.695 at code 3, and 1.665, 1.831 and 1.607 at code 2, with the epsilon bench's held outputs in the whole .ci/run of the README's results
   * - 4
     - The epsilon transistor's reference followed neither vdda nor the bank's V_T, so its V_DS goes negative at slow_cold and every code flags.
     - serious
     - V_DS is formed between the bank level and an rppd replica (R/4 carrying 4 I_avg), which follows the background with its full swing.
     - epsilon bench, which prints V_DS at 1.3, 1.5 and 2.2 V
     - V_DS at 1.3, 1.5 and 2.2 V of 1.90, 1.79 and 1.38 V at tt, 1.58, 1.47 and 1.07 V at slow_cold, and 2.22, 2.11 and 1.70 V at fast_hot, in the whole .ci/run of the README's results
   * - 5
     - A transmission gate joining the grounded WTA gate to vin dips a bright input through its 10 kOhm source, and the comparator and switch oscillate.
     - serious
     - The WTA gate stays on vin, and the gating switch acts in the cell between the input device and vcom.
     - delay bench, change from low to high background
     - yes: low to high background in 70 ns at tt
   * - 6
     - Power-down current left out the clock, which runs in power-down, and the total reached the 2 uA limit.
     - serious
     - The logic gates its own clock with sg13g2_lgcp_1, and only the pd synchroniser stays clocked.
     - powerdown bench with clk running, logic at transistor level
     - yes: 1.641 uA at fast_hot against 2 uA
   * - 7
     - With "plus two" after a search that returns the largest flagging code, the guard is one code, and a slow comparator at slow_cold removes it.
     - serious
     - The code in use is the smallest holding code plus two, which is the largest flagging code plus three where some code flags (finding 34), and object_any passes a two-flop synchroniser with 5 cycles a bit (see the second review, case 3).
     - logic testbench against the channel model (dark frames with a threshold at each code from 0 to 31 and none, 6 thresholds within noise of a code, 12 offset sets) and its planted fault guard_three_codes; calibration bench dark_no_object with mismatch
     - yes: the logic testbench passes on both views with the model's tt record, the planted guard of three codes gives 27 failures, and dark_no_object holds in every mismatch sample at tt
   * - 8
     - cal_done rose with the final code, so a dark frame showed a false object while the comparators settled on it.
     - moderate
     - cal_done rises two cycles after the final code, and the outputs are held until then.
     - wake bench; logic testbench; calibration bench
     - yes: wake 15.99 us at every corner; logic testbench
   * - 9
     - A failed calibration looked like success, and no_object was low in power-down.
     - moderate
     - cal_fail rises when code 31 still flags, and no_object is high in power-down and before cal_done.
     - logic testbench with a code-31 dark frame; powerdown bench reads no_object
     - yes: the code-31 case raises cal_fail; no_object stays high in the powerdown bench
   * - 10
     - The CPU budget of CI did not close once calibration and faults were counted.
     - moderate
     - The logic runs by d_cosim except in the supply and powerdown benches, calibration uses 0.75 us rows and 5 samples, and faults go on short benches.
     - the table of CPU time of the benches
     - no: the calibration bench takes longer than planned (see the table of CPU time)
   * - 11
     - A 5 uA DAC at code 31 gives a 2 mV LSB, inside the background-only row's spread.
     - moderate
     - The gain is stated as 12.4 uA into the bank at code 31, an LSB of 4 to 6 mV at every corner.
     - epsilon bench prints the LSB at 1.3 V
     - yes: LSB at 1.3 V of 4.83 mV at tt, 4.52 mV at slow_cold and 5.08 mV at fast_hot, in the whole .ci/run of the README's results

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes now
   * - 1
     - A rail-to-rail comparator node cannot release an object within 500 ns on the change from high background to background only, where only epsilon less 2 mV drives it.
     - serious
     - A clamp holds the node within about 0.3 V of the comparator's trip. A first stage (PMOS input under a PMOS diode, one bias unit) drives an NMOS and a PMOS follower back onto the node, so only the first stage's output swings. Near a tie both followers are off and add no offset. In power-down every inner node is held at vdda.
     - delay bench, change from high background to background only
     - yes: worst change 160 ns at tt, 250 ns at slow_cold and 180 ns at fast_hot
   * - 2
     - A pd cycle with the clock stopped, or a pd pulse shorter than a clock period, is never seen by a clocked pd synchroniser, so stale calibration is reported as valid.
     - serious
     - pd clears the synchronisers and every state flop asynchronously, and only its release is synchronised.
     - logic testbench, stopped-clock and short-pulse cases
     - yes: both cases pass on the RTL and the gate netlist
   * - 3
     - With 4 cycles a bit, each trial has only about 0.9 us to settle, not 1.4 us, and a comparator one LSB from its trip can read "holds", which removes the guard codes.
     - serious
     - 5 cycles a bit, with the first trial run during the wake wait, give about 1.4 us of settling and keep cal_done near 16 us after pd falls.
     - logic testbench; wake bench; calibration bench
     - yes: logic testbench; cal_done 15.98 us after pd falls
   * - 4
     - The delay bench times only winners that lead by 250 mV or more, while a 60 mV lead in which the previous winner becomes the runner-up is much slower.
     - moderate
     - The delay bench times six changes, among them the low-background winner becoming the runner-up 60 mV behind pixel 3, and high to low background.
     - delay bench
     - yes: the runner-up change takes 160 ns at tt
   * - 5
     - Power-up with pd low leaves the logic with no reset and no calibration, so dark frames can be reported as objects with cal_done high.
     - serious
     - pd must be high while the supplies rise and until both are valid, as the port table of the logic says. The logic testbench starts from random flop states with that sequence.
     - logic testbench, random start
     - yes: the random-start case passes on both views

Review of the first build
-------------------------

The first build was then read and run as a whole, on this machine. Its findings are below. "Passes now" names the whole .ci/run of the README's results, unless a row names another run. They simulate the slice extracted from its layout and every other block on the schematic with the kit's wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes now
   * - 12
     - The logic ran in ngspice by d_cosim, which cannot abandon a time step. At slow_cold with reltol 1e-4, one of two passed lines whose obj lines fell 43 ps apart stayed high to the end of the run.
     - serious
     - The long benches run the logic as ngspice's XSPICE digital primitives (logic_xspice), generated from the synthesised netlist with the Liberty delays and bridged at its ports, which ngspice rolls back with a rejected step. The supply and powerdown benches keep the kit's cells at transistor level. d_cosim's limit is written down in the note on the logic path for the long benches, and no bench uses it.
     - the obj_release test (two obj lines falling 40 ps apart); the equivalence runs of that note
     - yes: obj_release passes in the tests, and on it the bridged view gives the same edges as the transistor-level cells (worst skew 173 ps). On the lost-event deck at slow_cold and on one calibration deck at tt, the first version of the view, with its port buffers at transistor level, gave the same edges on every logic output as the transistor-level cells. The bridged view gives the same edges as that first version on both decks, apart from its glitch-free power-up and two pulses of 68 and 142 ps on winner lines while a saturated spot resolves, and the same as the transistor-level cells up to 16.9 us of the lost-event deck, where those stopped (the note on the logic path for the long benches). At the bench's own reltol 1e-3 the transistor-level cells flipped two flops on the calibration deck with no error from ngspice, while the XSPICE view ran through.
   * - 13
     - CI took 51.5 min, and its slowest run 22.9 min against ngspice's 30-minute limit for one run. Every deck factored with Sparse.
     - serious
     - KLU for every transient and DC deck, by the configuration's options. The long benches run at reltol 1e-3 with a 50 ns step, and the logic as XSPICE primitives bridged at its ports, driven through 1 kOhm and loaded by 5 fF. The calibration bench stops its clock after calibration. The wta bench runs its 72 cases as one nested DC sweep in 2 mV steps, and the epsilon bench holds pixel 0's outputs and runs one nested sweep a code. The locked rows list the benches with the longest runs first, so signoff starts them first. Each bench's cost is measured.
     - the table of CPU time of the benches
     - yes: the whole .ci/run of the README's results took 19.9 minutes, of which the sign-off took 19.3 minutes and 151.5 CPU minutes of runs (the CPU time note), and a second run of the same benches 22.3 minutes and 169.1 CPU minutes, against 38.5 and 44.5 minutes with 230 and 264 CPU minutes in two runs of the build before. The longest run was supply's, 602 s and 673 s. The wta bench factors with Sparse, where KLU did not hold its figures
   * - 14
     - On an exact tie of two or three pixels two or three winner lines were high, while the port table promises a one-hot winner.
     - moderate
     - The logic keeps the leftmost win line.
     - logic testbench, every tie of 2 to 8 from every first position; the channel's tie_rows row (a two-pixel tie at every corner)
     - the logic testbench passes on both views, and tie_rows is 2 of 2 at tt, slow_cold and fast_hot (`signoff sim signoff/bronze_spot.toml channel --corner CORNER --samples 0`)
   * - 15
     - The epsilon and calibration benches reached their operating points only by ngspice's transient fallback, and the epsilon bench lost a sweep point at slow_cold and fast_hot, so epsilon_adaptation was not measured there.
     - moderate
     - The start-up's sense node had no DC path, and the bias now has a weak sink on it. The WTA source in a cell whose gating switch is open had none either, and the switch now parks it with a 0.15 uA keeper on vbn, drawn in the slice. The epsilon bench no longer sweeps through the comparator's fold: it holds pixel 0's copy and unit outputs and takes the switching point where their currents are equal, without rshunt. The wta deck keeps rshunt 1 TOhm, which its operating points at slow_cold still need with the keeper. With KLU a failed step could leave NaN in every node. The keeper cured that in the nominal calibration run but not in mismatch samples at slow_cold, so the long benches keep chgtol 1e-15 and start from zero with a supply ramp instead of an operating point in power-down, and say so (see the notes on the start-up sense node, the epsilon sweeps, the WTA operating points and the long benches' stop).
     - every bench's log; the epsilon bench at every corner
     - yes: in the whole .ci/run every run went through, with the calibration rows met in all 15 runs, decision_delay 320 ns at slow_cold and epsilon_adaptation 1.607 at worst (fast_hot, code 2). No run's log reports a transient operating point or 'timestep too small'
   * - 16
     - The epsilon transistor's gate is at vdda, so epsilon follows the analog supply, and how far it moves over 3.0 to 3.6 V after a calibration at 3.3 V was not known.
     - moderate
     - The crossings run epsilon at the code in use against vdda at tt.
     - the crossings record
     - at code 2 at tt, dark epsilon moves by -0.56 LSB at 3.0 V and +0.61 LSB at 3.6 V against 3.3 V (crossings record)
   * - 17
     - Ties wider than three gave no winner, because the shared tail current in each cell fell below the 1.1 uA sink. A spot saturated at 2.4 V over five pixels failed the same way.
     - serious
     - Each WTA cell compares its copy with a second sink of 0.8 tails (0.4 uA) and brings the result out as share through one more level_down. The logic keeps the leftmost win line, or the leftmost share line when no win line is high and a pixel passed. The 1.1 uA sink and the winner resolution are unchanged.
     - logic testbench, ties of 2 to 8; the channel's tie_rows row (a spot saturated over five pixels) and bright_spot row
     - the logic testbench passes on both views, and tie_rows and bright_spot hold at tt, slow_cold and fast_hot (the runs of finding 14)
   * - 18
     - The wta bench probed device currents inside the slice, which the extracted slice renumbers, so every run would be void.
     - moderate
     - Benches in CI read only nets. Device currents come from a recorded run with --schematic where a review needs them.
     - the wta bench on the extracted slice
     - yes: in the whole .ci/run the wta bench read only nets in all 24 runs on the extracted slice, lead needed 30 to 46 mV (worst fast_hot sample 1)
   * - 19
     - With the logic at transistor level in every long bench, the CPU plan came to 250 to 270 CPU minutes, over the 240 that 8 cores give in 30 minutes.
     - serious
     - As for finding 12, the logic runs as XSPICE primitives except in supply and powerdown, and each bench's cost is measured.
     - the table of CPU time of the benches
     - yes: as for finding 13
   * - 20
     - The comparator's clamp is a feedback loop with high-impedance poles at amp and at the node, and no run showed its stability.
     - moderate
     - The clamp bench opens the loop at amp with a voltage and a current injection, keeps the closed loop's operating point, and gives the least phase margin over eleven net node currents of both signs (clamp_stability, at least 45 degrees).
     - the clamp bench at every corner and at the crossings
     - yes: 49.17 degrees at tt, 59.10 at slow_cold and 50.20 at fast_hot (`signoff sim signoff/bronze_spot.toml clamp --corner CORNER`), 48.7 to 59.1 at the crossings

Review of the drawn slice
-------------------------

The build with the drawn slice was read and run as a whole in the same way. The rows below are the findings that the benches cover now. Findings 24 to 29, 31 and 32 (the filter's uniform limit with mismatch, the two-star rows, the checks on the transistor-level logic, the length of the notes, the model's account of the threshold error and the aim of about 185 CPU minutes with the model and the flow in) are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes now
   * - 21
     - signoff starts the runs in the order of the locked rows, and the supply and powerdown rows came last, so both runs started 26 minutes into the sign-off and ended it near 39 minutes.
     - serious
     - The locked rows are grouped by bench, longest runs first (epsilon, supply, flow, calibration, powerdown, wta, model, then the short benches), and the benches' cost is cut.
     - the CPU time note; the wall time of .ci/run
     - yes: supply started first and ended 10.0 minutes into a sign-off of 19.3 minutes (finding 13)
   * - 22
     - The epsilon bench's slow_cold run took over 1,000 s, because each flip sweep fell back to a transient operating point at the comparator's fold, and at the crossing of ss MOS with bcs passives one sweep found no operating point.
     - moderate
     - The bench holds pixel 0's copy and unit outputs at the comparator's balance level and takes the switching point where their currents are equal, so no sweep passes the fold. The comparison with the flip sweep at three corners and that crossing is recorded in the note on the epsilon sweeps.
     - the epsilon bench's time and logs; the crossings record
     - yes: 27 to 37 s a run with no transient fallback, and the crossing now measures a ratio of 1.907; the two methods agree within 0.45 mV, the flip sweep's own resolution
   * - 23
     - epsilon_adaptation was taken at codes 4, 16 and 31, while the calibration leaves code 3 whenever no trial flags.
     - moderate
     - The epsilon bench includes code 3.
     - the epsilon bench
     - yes: with code 2 measured too, code 2 sets the least ratio at every corner, 1.607 at worst (fast_hot)
   * - 30
     - Holding the comparator node with one source measures the clamp followers, not the mirrors, so the switching point has no zero crossing there.
     - serious
     - The copy's output and the unit's output are held by a source each, in a row built from the channel's own filter row without slice 0.
     - the epsilon bench
     - yes: every sweep of the three corners crosses zero once in each background, as the deck checks
   * - 33
     - Releasing a passing pixel into a uniform 2.2 V row took 520 ns at slow_cold.
     - serious
     - Higher first-stage trip, lighter node, 3.2 fF feedback, biased second stage.
     - delay bench; release crossing at code 2
     - yes: 320 ns at slow_cold, at code 2
   * - 34
     - With code 0 holding, the search never tried it and left code 3, not 2.
     - minor
     - The search counts flagging trials from code 0, then adds two.
     - logic testbench, every smallest holding code
     - yes: code 2 without mismatch
   * - 35
     - Documents called the uniform background with mismatch unmeasured, the winner lead a whole-channel figure, and the code valid at any vdda.
     - moderate
     - Written as failing; the lead holds between passing pixels; recalibrate when vdda changes.
     - signoff/pending
     - no: the row fails
