# CPU time of the benches

The benches run with KLU, except the wta bench (Sparse, see the note on the WTA operating points), and every bench that holds slices simulates the slice extracted from its layout. The long benches (channel, calibration, delay, wake) run at reltol 1e-3 with chgtol 1e-15, start from zero with a supply ramp, and run the logic as XSPICE primitives bridged at its ports, with the clock and pd driven through 1 kOhm and the outputs loaded by 5 fF. ngspice holds trtol at 1 in any deck with an XSPICE device, so these benches run at that tolerance. The calibration bench stops its clock after calibration. The supply and powerdown benches run the logic at transistor level, at the configuration's reltol 1e-4. The wta bench runs its 72 cases as one nested DC sweep, and the epsilon bench holds pixel 0's copy and unit outputs and runs one nested sweep a code.

A whole .ci/run on a clean clone of this build (empty HOME, 8 cores, 2026-12-24) took 19.9 minutes of wall time, of which the bronze_spot sign-off took 19.3 minutes and 151.5 CPU minutes of runs. It ended SIGNOFF OPEN for bronze_spot (only the pending rows open) and SIGNOFF PASS for the slice. A second whole run, of the same benches with only documents and tests changed, took 22.3 minutes, with a sign-off of 21.6 minutes and 169.1 CPU minutes and the same figures. The build before took 38.5 and 44.5 minutes in two whole runs, with 230 and 264 CPU minutes of runs, so the machine's speed varies between runs by 10 to 30 %. The table gives each bench's runs in that run, timed from the deck's writing to the post script's record, with eight runs sharing the 8 cores.

| Bench | Runs | Wall time a run (s) | CPU minutes in all | Before (CPU minutes) | Notes |
|---|---|---|---|---|---|
| calibration | 15 | 273 to 325 | 73.2 | 85 | |
| wta | 24 | 79 to 128 | 37.3 | 74 | one nested sweep of 72 cases in 2 mV steps and a transient a run |
| delay | 3 | 195 to 222 | 10.5 | 10 | 10 ns maximum step |
| supply | 1 | 602 | 10.0 | 12 | logic at transistor level |
| channel | 3 | 179 to 194 | 9.3 | 8 | |
| powerdown | 1 | 264 | 4.4 | 5 | logic at transistor level |
| wake | 3 | 80 to 93 | 4.3 | 4 | |
| epsilon | 3 | 27 to 37 | 1.5 | 34 | held outputs, codes 3, 4, 16 and 31, no transient fallback |
| startup | 3 | 16 to 18 | 0.9 | under 1 | |
| clamp | 3 | a few tens | under 2 | under 2 | one DC sweep and eleven short decks (not timed by this method) |

signoff starts the runs in the order of the rows of the locked limits file, which lists the benches with the longest runs first. The epsilon, supply and calibration runs therefore started at once, supply's single run ended 10.0 minutes in, and the last calibration run 14.4 minutes in. The wta runs followed from 9.8 minutes, and the delay, channel, wake and start-up runs ended the sign-off at 19.3 minutes. The least wall time that 151.5 CPU minutes allow on 8 cores is 18.9 minutes.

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

- The calibration bench is half of the sign-off's CPU time. Its cost sits in the object rows' edges, and every looser tolerance tried stopped a mismatch sample at slow_cold.
- The wta runs now spend most of their time in the sweep points, about 6.5 Newton iterations for each 2 mV step, and 16 restarts a run still fall back to gmin stepping where the enabled cells change.
- The supply run takes 602 s with its logic at transistor level through the whole calibration, and starts first.
