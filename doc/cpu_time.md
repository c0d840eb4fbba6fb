# CPU time of the benches

The benches run with KLU, except the wta bench (Sparse, see the note on the WTA operating points), and every bench that holds slices simulates the slice extracted from its layout. The long benches (channel, calibration, delay, wake) run at reltol 1e-3 with chgtol 1e-15, start from zero with a supply ramp, and run the logic as XSPICE primitives bridged at its ports, with the clock and pd driven through 1 kOhm and the outputs loaded by 5 fF. ngspice holds trtol at 1 in any deck with an XSPICE device, so these benches run at that tolerance. The calibration bench stops its clock after calibration. The supply and powerdown benches run the logic at transistor level, at the configuration's reltol 1e-4. The wta bench runs its 72 cases as one nested DC sweep, and the epsilon bench holds pixel 0's copy and unit outputs and runs one nested sweep a code.

A whole .ci/run on a clean clone of commit 29f7cc8 (empty HOME, 8 cores, 2026-12-25), whose circuits, benches and logic are those of bbacb59, took 27.3 minutes (1,640 s) of wall time and exited 0. The bronze_spot sign-off spent 1,516 s in its benches and 87 s in its three faults, and ended SIGNOFF PASS with the same values table as the run on bbacb59. The slice ended SIGNOFF PASS in under half a minute. The benches' runs took 197.2 CPU minutes, with no other simulation on the machine.

A second whole run of the same decks, on a clean clone of commit 2c66dc0 (only tests and documents changed), took 29.3 minutes (1,758 s) and 209.9 CPU minutes, with the same values table and again no other simulation on the machine. Its delay runs took 250 to 267 s and its channel runs 173 to 200 s, against 178 to 209 s and 127 to 146 s, so the same sign-off spreads by about 7 % in wall time from run to run on this machine and comes within a minute of the 30.

The run on commit bbacb59, with the search for the smallest holding code (25 flops in the logic against 20) and the epsilon bench at five codes, took 28.4 minutes (1,702 s) and 206.5 CPU minutes of benches; for its first 10 minutes one more ngspice run outside CI shared the machine. The run on commit 26327b9 with the search before it took 31.0 minutes (1,859 s), over the 30-minute aim, and 222.4 CPU minutes of benches, and the one before that, on b911ff0, 29.1 minutes and 207.9 CPU minutes: the same decks ran 7 % slower in the second of those two. A whole run on commit 8cb99c8 of earlier benches, on a faster machine, took 19.6 minutes and 136.0 CPU minutes of deck-based benches. At the slow end the sign-off's CPU time leaves about a minute of the 30. The plan's aim of about 185 CPU minutes in all is not met, and most of the cut has to come from the calibration bench.

The table gives each bench's runs in the 29f7cc8 run, timed from the deck's writing to its last record, with eight runs sharing the 8 cores. The last measurement is the bbacb59 run.

| Bench | Runs | Wall time a run (s) | CPU minutes in all | Last measurement (CPU minutes) | Notes |
|---|---|---|---|---|---|
| calibration | 15 | 352 to 444 | 97.7 | 104.2 | |
| wta | 24 | 102 to 158 | 52.3 | 51.9 | one nested sweep of 72 cases in 2 mV steps and a transient a run |
| supply | 1 | 830 | 13.8 | 14.7 | logic at transistor level |
| delay | 3 | 178 to 209 | 9.7 | 10.0 | 10 ns maximum step, 25.5 us of record |
| channel | 3 | 127 to 146 | 6.9 | 7.2 | |
| powerdown | 1 | 382 | 6.4 | 6.5 | logic at transistor level |
| wake | 3 | 60 to 65 | 3.1 | 3.2 | |
| model | 3 | 42 to 52 | 2.4 | 2.7 | block runs, the switching point on transistors, two .noise decks |
| epsilon | 3 | 37 to 43 | 2.0 | 2.7 | held outputs, codes 2, 3, 4, 16 and 31, no transient fallback |
| flow | 1 | 101 | 1.7 | 2.2 | ORFS on one core, then OpenSTA at two corners |
| clamp | 3 | 10 to 13 | 0.6 | 0.6 | one DC sweep and eleven short decks |
| startup | 3 | 9 to 10 | 0.5 | 0.5 | |
| logic | 1 | 5 | 0.1 | 0.1 | Icarus, both views, 64 cases |

signoff starts the runs in the order of the rows of the locked limits file. The epsilon, supply, flow and calibration runs started at once. The flow ended 1.7 minutes in, supply 13.9 minutes in and the last calibration run 18.6 minutes in. The powerdown run followed from 12.8 minutes, the wta runs from 13.2 minutes, the model runs from 20.9, and the delay, channel, wake, start-up, clamp and logic runs ended the benches at 25.3 minutes. make all and make test took under a minute before the sign-off.

## Where the time goes

Most of the time is spent loading the kit's compact models. The calibration deck at tt without mismatch took 258 s alone on the extracted slice (`signoff sim signoff/bronze_spot.toml calibration --corner tt --samples 0`), for 12,700 accepted and 5,200 rejected time points and 55,000 Newton iterations, with some 1,100 devices. In a run of the same deck with plain ngspice and `rusage all`, 114 s of its 147 s of analysis time went into loading the matrix. The extracted slice has 65 MOS devices against 41 in its schematic, for its fingers and dummies.

The time points come in bursts at the edges of digital signals. A row change costs about 570 time points, in bursts of 50 to 240 points at each edge of an obj, win or share line through its level shifter and at each output ramp, and the step regrows after each. An idle clock edge costs about 20. In that deck 9,162 of the 12,714 accepted points fall in the 16 object rows. The mismatch samples take 15,100 to 16,800 points, since more trials of their search flip comparators.

We measured these changes, each on the calibration deck that signoff wrote at tt or on part of it, unless the row says otherwise:

| Change | Effect |
|---|---|
| logic bridged at its ports, port buffers as primitives (taken) | to 19.6 us, 20,125 Newton iterations and 101 s against 32,804 and 218 s, the same edges on every output; an idle clock edge 23 time points against 51, the first object row 574 against 713 |
| one nested DC sweep for the wta bench's 72 cases (taken) | 28,820 Newton iterations against 54,480 at tt, sample 1, the same lead needed in every case of all 24 runs (see the note on the WTA operating points) |
| held outputs for the epsilon bench (taken) | 27 to 37 s a run against 446 to 1,147 s, no transient fallback (see the note on the epsilon sweeps) |
| noopiter in the wta deck (taken) | 3,688 Newton iterations against 4,496 for eight sweeps at tt, the same sweeps |
| default chgtol instead of 1e-15, rshunt 1e12 or the keeper | 12,256 to 12,487 time points against 20,853, 410 to 434 s against 683 s with the first logic view, the same decisions; stops in mismatch samples at slow_cold (see the note on the long benches' stop) |
| trtol 2 or 3 by xtrtol, in the rows or throughout | 11 to 24 % fewer Newton iterations where a run went through, but at least one mismatch sample stopped at every setting tried on more than one (same note) |
| the bench clock as an XSPICE oscillator on the logic's clock net | stopped on 'timestep too small' at the first search step, 2.0 us (same note) |
| clock and pd through 1 kOhm and 5 fF output loads in place of kit buffers (taken) | some 90 fewer devices, and 10 % fewer Newton iterations over the first 6 us |
| the passed, winner and flag outputs left without their dac_bridge ramps | 8 % fewer time points, no shorter run; not taken |
| the clock stopped after calibration (taken) | 48 fewer edges |
| trapezoidal integration | 24 % fewer points, but every failing sample still stopped, with chgtol 1e-15 too |
| reltol 1e-3 in the supply and powerdown benches | both stopped on 'timestep too small', at 1.23 us (supply, tt) and 3.50 us (powerdown, fast_hot) |

## What is left

- The calibration bench is half of the sign-off's CPU time, and on a slow run the whole sign-off comes within a minute of the 30. Its cost sits in the object rows' edges, and every looser tolerance tried stopped a mismatch sample at slow_cold.
- The wta runs now spend most of their time in the sweep points, about 6.5 Newton iterations for each 2 mV step, and 16 restarts a run still fall back to gmin stepping where the enabled cells change.
- The supply run takes 557 to 881 s (830 s in the last run) with its logic at transistor level through the whole calibration, and starts first.
