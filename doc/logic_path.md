# Logic path for the long benches

The long benches need a view of the calibration logic that loses no edge and costs little. This note states what d_cosim cannot do, describes the XSPICE view that replaces it, and gives the runs that compare that view with the kit's cells at transistor level.

## What d_cosim cannot do

d_cosim hands each input edge to Icarus inside the time step that ngspice is computing, and Icarus answers at once. ngspice may then reject that step and compute it again, but Icarus cannot go back. An output that Icarus made inside a rejected step can be lost for good, and the logic then holds a state that the circuit never had. The review of the first build (Design review of the channel plan, Review of the first build, finding 12) saw it on the channel at slow_cold with reltol 1e-4. Two pixels that had passed fell below a new row average, Icarus received obj3 low and obj0 low 43 ps later, passed0 fell and passed3 stayed high to the end of the run. No setting of ngspice removes the hazard, so any row decided through d_cosim can pass or fail for the simulator's sake.

## The XSPICE view

scripts/logic_xspice.py writes build/logic/logic_xspice.sp from the synthesised netlist (build/logic/channel_logic.json). Its subcircuit `logic_xspice` has the port order of logic_tr, read from the netlist, so a bench swaps it in by its name and its include line.

- Every cell becomes ngspice's XSPICE digital primitives, the kit buffers that synthesis puts on every port bit included, gate for gate as in the kit's Verilog models, so that an unknown input resolves as it does there. An O21AI is an OR into a NAND, a NOR2B a NOR with one inverted input, and a MUX2 keeps the kit's consensus term. A cell type without a mapping stops the generator.
- sg13g2_dfrbpq_1 is a d_dff whose reset is the inverted RESET_B, so it clears while RESET_B is low. sg13g2_lgcp_1 is a d_dlatch that is open while CLK is low, followed by a d_and of CLK and the latched GATE, as in the kit's model.
- Flops and the clock gate's latch start unknown (`ic=2`), as the kit's primitives do in Verilog. pd clears every flop at the operating point, and an unknown that reaches a port leaves its buffer at vddd/2.
- An adc_bridge at vddd/2 reads each input port, and a kit wire load on the port carries the Liberty pin capacitance of the buffer behind it plus the wire estimate of logic_tr. A dac_bridge from 0 to vddd drives each output port, with the ramp of its buffer's Liberty transition into 5 fF (one kit buffer's input and its wire).
- The primitives use transport delays. We dropped `inertial_delay` and gave each primitive one delay for both edges, because ngspice lost edges otherwise (see the failure note on the XSPICE logic losing an edge).

The first version of the view kept the 51 port buffers as kit cells at transistor level, so that the level shifters and the bench clock drove a real gate and the bench's loads saw a real driver. Their 1.2 V inverters switch at 15 to 37 V/ns on nodes of a few fF, and at every edge of a level shifter or of the clock they set the time step (about 5 ps). We ran the calibration deck that signoff wrote at tt to 19.6 us with plain ngspice, through the search and two object rows. With the port buffers at transistor level it took 32,804 Newton iterations and 218 s, and with the bridges at the ports 20,125 iterations and 101 s. Every edge of the logic outputs was the same, about 150 ps earlier with the bridges, and only the port buffers' glitch while the supplies ramp up (at 50 ns, with pd high) was gone. An idle clock edge cost 51 time points before and 23 after, and the first object row 713 and 574.

The view draws no supply current, so the supply and power-down benches keep logic_tr. Its bridges take their levels from the parameter vddd, so it suits benches whose vddd node sits at {vddd}.

## Delays

Every delay comes from the kit's Liberty file at the typical corner (sg13g2_stdcell_typ_1p20V_25C), the one that synthesis maps with.

| Element | Delay |
|---|---|
| gate | the mean of the worst rise and the worst fall over its timing arcs, at its load and the driver's output slew |
| gate made of several primitives | the inner primitives 1 ps each, the outer one the rest |
| d_dff | the mean of the CLK to Q rise and fall; the clear delay from RESET_B, but never shorter than the clock delay |
| clock gate | the mean of the CLK to GCLK rise and fall on the d_and, 1 ps in the latch |
| adc_bridge | 1 ps, since the input buffer behind it carries the delay from the port's mid-supply crossing |
| dac_bridge | ramps of the output buffer's Liberty transition over 0.6 (20 % to 80 % in the Liberty file) |
| output buffer | posted earlier by half the ramp, so that the port crosses mid-supply at the Liberty delay |

The load of a net is the Liberty capacitance of every pin on it plus the wire estimate of logic_tr (1 fF plus 1 fF for each further pin), and 5 fF more on an output port. Slews start at 0.1 ns and are settled in four passes from the drivers' transition tables. The gates range from 40 ps to 435 ps. One delay for both edges puts an edge off its Liberty value by half the difference of rise and fall, 79 ps at most in this netlist.

The delays do not follow the corner. At slow_cold the cells at transistor level are slower, so the clocked outputs of the XSPICE view come early there (see below), by about a nanosecond against a 500 ns clock period.

## Tests

tests/test_logic_xspice.py checks the mapping of a small hand-written netlist and Liberty file in tests/cases/logic_xspice (ports, bridges, primitives, delays, the outside load of an output port, the clear rule, unknown start), that an unknown cell, a garbled netlist, a garbled or missing Liberty file, an undriven net and an output port that also feeds the logic fail, and that every gate of the mapping gives the kit's Liberty function on all its inputs.

tests/test_logic_release.py runs tests/logic/obj_release.sp in ngspice on logic_xspice at tt (bench buffers at transistor level, 50 MHz clock, KLU). After a calibration on a dark frame it sets obj0 and obj3 high, then drops obj3 and, 40 ps later, obj0. It requires code 2 at cal_done (no trial flags on the dark frame, so code 0 holds), both passed lines to rise and fall once, each within 1 ns of its obj line, winner3 to follow, no_object high at the end, and at least one rolled-back step in the run.

## Runs

All runs have no mismatch, method=gear and KLU. The obj_release deck runs the logic alone, at reltol 1e-4. The calibration decks simulate the slice extracted from its layout (capacitance only) and every other block on the schematic with the kit's wire loads, at the reltol that their section gives. The record of the whole-channel runs at slow_cold (reltol 1e-4) does not say whether their slice was the schematic or the extracted layout. The times are the analysis time that ngspice reports for the run, or for signoff's runs the wall time from the deck's writing to its log, one thread a run, on a machine shared with other work. Waveforms stay in build/ and are not kept. Runs of the first version of the view, with its port buffers at transistor level, are marked as such.

### obj_release, the short deck

`python3 tests/test_logic_release.py VIEW NAME [--options cshunt=2f] [--folder DIR]` runs tests/logic/obj_release.sp at tt on any view and prints its edges. obj0 falls 40 ps after obj3 in every run.

The first two rows ran on the search for the smallest holding code, 2026-12-25. The other rows ran on the search before it, which tried codes 16, 8, 4, 2 and 1 and left code 3 on the dark frame.

| View | passed0 and passed3 | code at cal_done | Rolled-back steps | Analysis time |
|---|---|---|---|---|
| logic_xspice | both fall, 332 ps and 321 ps after their obj line | 2 | 1723 | 7.8 s |
| logic_tr, with cshunt=2f | both fall, 313 ps and 303 ps after their obj line | 2 | 5594 | 842 s |
| logic_xspice | both fall, 329 ps and 318 ps after their obj line | 3 | 1728 | 7.1 s |
| logic_xspice, first version | both fall, 252 ps and 254 ps after their obj line | 3 | 2519 | 30.6 s |
| logic_cosim (d_cosim) | both fall, 242 ps and 232 ps after their obj line | 3 | 2425 | 34.6 s |
| logic_tr, with cshunt=2f | both fall, 313 ps and 303 ps after their obj line | 3 | 5381 | 700 s |

d_cosim lost nothing here. Its loss needs an Icarus output made inside a step that ngspice then rejects, and the short deck did not produce one, although it rolled back 2425 steps. The test therefore guards the XSPICE view. It cannot show d_cosim's fault.

Against logic_tr the XSPICE view has the same final states and the same edges on every output (`python3 -m bronze_spot.logic_edges`, tolerance 300 ps, worst skew 194 ps on the search for the smallest holding code and 173 ps on the search before it). Its clocked outputs (code and cal_done) come about 170 ps early. Part of that is the 2 fF that cshunt adds to every node of logic_tr. The first version gave the same result, with its clocked outputs 206 to 226 ps early and its decisions 42 to 100 ps early, and its logic_tr run took 516 s.

### Whole channel at slow_cold

The deck is benches/channel.sp with a fourth row (written under build/, not kept). From 24.5 us pixels 0 and 3 pass at 2.100 V and 2.10017 V over six pixels at 1.80 V. At 26 us the six rise to 2.25 V, the average passes both, and the two obj lines fall 59 ps apart (logic_tr) and 61 ps apart (logic_xspice), obj0 first. The deck has `.option klu cshunt=2f` for both views and ends at 27.5 us. It ran by `signoff sim signoff/scratch.toml close_logic_tr --corner slow_cold --samples 0` and the same for close_logic_xspice, from a scratch configuration that includes the project's limits file and is not kept.

| | logic_tr | logic_xspice |
|---|---|---|
| passed0 and passed3 | both fall, 541 ps and 540 ps after their obj line | both fall, 476 ps and 475 ps after their obj line |
| code at cal_done, cal_fail | 3, low | 3, low |
| cal_done | 18.002553 us | 18.001866 us |
| final states of all 24 outputs | | the same |
| edges of all 24 outputs | | the same, in the same order |
| analysis time | 863 s | 327 s |

With a tolerance of 1 ns, `python3 -m bronze_spot.logic_edges` finds no mismatch. The XSPICE view's clocked outputs come 641 to 687 ps early, since its delays are the typical Liberty values and the transistors run at slow_cold. Its own delays from an obj or object_any edge to passed or no_object are 33 to 128 ps shorter than those of logic_tr. The decision edges differ by up to 686 ps in absolute time, because the channel's own obj and object_any edges already differ by 54 to 443 ps between the two runs. The analog part is the same in both, so we take that as the solver's timing error on slow edges at reltol 1e-4.

An earlier pair with pixel 3 at 2.1007 V, whose obj lines fell 162 ps apart, gave the same result: no mismatch at 1 ns, 906 s for logic_tr and 340 s for logic_xspice.

Those pairs were of the first version of the view. For the view with bridged ports the deck is benches/channel.sp with one more row (written under build/, not kept). From 29 us pixels 0 and 3 pass at 2.100 V and 2.10017 V over six pixels at 1.80 V. At 30.5 us the six rise to 2.25 V, and obj0 falls 79 ps before obj3 at 30.579 us. The deck has `cshunt=2f` with reltol 1e-4 in place of the bench's option line and ends at 32 us. It ran by `signoff sim signoff/scratch.toml release_VIEW --corner slow_cold --samples 0` for each view, from a scratch configuration that is not kept.

logic_tr stopped at 17.0 us on 'timestep too small' (node pd), and a first try with chgtol 1e-15 stopped at the same time. Up to 16.9 us the bridged view has the same edges on all 24 outputs as logic_tr within 1 ns, and only the channel's own obj and object_any edges at 2.43 us differ, by 1.04 ns. Over the whole run we compared it with the first version of the view on the same deck (670 s against 344 s for the bridged view). Both passed lines fall, 364 ps and 320 ps after their obj lines, and every output has the same edges within 1 ns (worst skew 332 ps), apart from two things. The first version's transistor-level port buffers glitched the outputs while the supplies ramp up, which the bridges do not. At 26.404 us, as the spot saturated over pixels 2 to 6 resolves, the bridged view puts pulses of 142 ps on winner4 and 68 ps on winner6, which the first version's output buffers did not pass. The primitives have transport delays, so a glitch of the gates reaches the port. The benches read the winner lines at settled times, and no row changed (the channel bench at tt and the delay bench at slow_cold below).

### Calibration deck at tt

The deck is benches/calibration.sp with `cshunt=2f` added to its `.option` line, and with every logic output and channel decision also written at ngspice's own time points (written under build/, not kept). The logic_tr copy differs from the logic_xspice copy only in its include line and in the subcircuit name on the instance, since both views have the same port order. Both keep the bench's reltol 1e-3 and take gear and KLU from the configuration. The slice is its extracted layout (capacitance only) and the other blocks are schematics. The pair ran by `signoff sim signoff/scratch.toml calibration_logic_tr --corner tt --samples 0` and the same for calibration_logic_xspice.

At the bench's own settings the two views do not agree. The XSPICE view ran through with the bench's figures: code 3 and cal_fail low at cal_done (16.501593 us), no_object high on the dark frame, and all eight objects passed at 1.5 V and at 2.2 V. logic_tr did not. At 15.5000 us, in one 378 ps step that began at an edge of the bench's clock source, the search's started flop fell to 0.16 V and code0 to 0.09 V. The gated clock was still at 0 V and RESET_B at 1.2 V, so no flop could have changed state there, and we read it as a wrong Newton solution that ngspice accepted without an error. The search then started again (code 16 at 15.50 us, 8 at 18.00 us), cal_done never rose, and the run stopped on 'timestep too small' at 18.07 us. A second run of the same deck to 16.6 us flipped the same two flops at the same time. Up to 15.5 us the two views agree on all 24 outputs, with the same edges and the same trial codes (16, 8, 4, 2, 1), and the XSPICE view's code edges come 98 to 105 ps early.

We then ran logic_tr alone on the same deck with other solver settings, each as its own bench of the scratch configuration.

| Solver | reltol | cshunt | logic_tr | Analysis time |
|---|---|---|---|---|
| KLU | 1e-3 | 2 fF | two flops flip at 15.5000 us, stops at 18.07 us | 355 s |
| Sparse | 1e-3 | 2 fF | stops at 0.795 us | 71 s |
| KLU | 1e-3 | 5 fF | stops at 0.640 us | 36 s |
| KLU | 1e-4 | 2 fF | stops at 11.0003 us | 415 s |
| Sparse | 1e-4 | 2 fF | stops at 11.0003 us | 504 s |
| KLU | 1e-4 | 5 fF | runs through, code 3 | 1735 s |
| KLU | 1e-4 | 10 fF | runs through, code 3 | 1882 s |

The stops at 11.0003 us come 0.3 ns after an edge of the clock source, and those at 0.640 us and 0.795 us close to the first obj edges after pd falls (0.64 us and 0.80 us). This is the pattern of the failure note on transistor-level logic stopping on 'timestep too small'. The XSPICE view gave the same edges on every output with Sparse as with KLU at the bench's settings (worst skew 72.5 ps, 510 s against 474 s).

To compare the views on a whole run, we ran the XSPICE view again with `.option reltol=1e-4 cshunt=5f`, the first setting on which logic_tr ran through. Both runs of this pair have KLU.

| | logic_tr | logic_xspice |
|---|---|---|
| code at cal_done, cal_fail | 3, low | 3, low |
| cal_done | 16.502001 us | 16.501715 us |
| dark frame, objects passed at 1.5 V and 2.2 V | no_object high, 8 and 8 | no_object high, 8 and 8 |
| final states of all 24 outputs | | the same |
| edges of all 24 outputs (74) | | the same, in the same order |
| analysis time | 1735 s | 805 s |

With a tolerance of 1 ns, `python3 -m bronze_spot.logic_edges` finds no mismatch, and the worst skew is 835 ps. The XSPICE view's clocked outputs come 286 to 314 ps early, and part of that is the 5 fF that cshunt adds to every node of logic_tr. Its own delay from an obj edge to passed is 429 to 470 ps, against 479 to 554 ps for logic_tr, and from object_any to no_object 400 ps against 439 ps. The decision edges differ by -471 to +835 ps in absolute time, because the channel's own obj edges already differ by -329 to +881 ps between the two runs. At the 300 ps tolerance of the short deck, 54 edges exceed it. They are the ten code edges, by at most 14 ps, and 44 passed and winner edges that follow the shifted obj edges.

For the view with bridged ports we ran the calibration deck that way once more (`signoff sim signoff/scratch.toml cal_VIEW --corner tt --samples 0`, reltol 1e-4, cshunt 5 fF). The bridged view ran through in 590 s with code 3 at cal_done. logic_tr had not finished when signoff stopped it at its limit of 30 minutes for one run, so that pair has no comparison. At the bench's own settings the bridged view and the first version both ran through (322 s and 450 s) with the same figures, code 3, cal_fail low, no_object high on the dark frame and all eight objects passed at 1.5 V and at 2.2 V. After the supplies' ramp every output has the same edges within 1 ns (worst skew 163 ps).

### The benches on the bridged view

With the bridged view `signoff sim signoff/bronze_spot.toml calibration --corner slow_cold` met every row in all five samples (codes 5 to 11), `channel --corner tt` gave rows_correct 3, ties_correct 2 and spot_correct 1, and `delay --corner slow_cold` gave winner_ns 480, as in the whole run before the change. None of those runs stopped or took the transient fallback.

## Not run

- The calibration deck at any corner other than tt, and with mismatch.
- logic_tr through the whole calibration deck at the bench's settings (reltol 1e-3, cshunt 2 fF). It never got there, with KLU or with Sparse.
- The XSPICE view at reltol 1e-4 with cshunt 10 fF, to pair with the second transistor-level run that went through.
- The cause of the flipped flops and of the stops. We did not reduce the deck or vary it in plain ngspice, as was done for the supply bench.
- A check of the supply and power-down benches, which run logic_tr with cshunt 2 fF, for flops that change state without a clock edge.
- A whole-run comparison of the bridged view with logic_tr on the lost-event deck or on a calibration deck. logic_tr stopped at 17.0 us on the one and ran past 30 minutes on the other.
- Whether the kit's output buffers would pass the 68 ps and 142 ps pulses that the bridged view puts on winner4 and winner6.
