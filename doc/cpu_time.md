# CPU time of the benches

The benches run with KLU, except the wta bench (Sparse, see the note on the WTA operating points), and every bench that holds slices simulates the slice extracted from its layout. The long benches (channel, calibration, delay, wake) run at reltol 1e-3 with chgtol 1e-15, start from zero with a supply ramp, and run the logic as XSPICE primitives bridged at its ports, with the clock and pd driven through 1 kOhm and the outputs loaded by 5 fF. The calibration bench stops its clock after calibration. The supply and powerdown benches run the logic at transistor level, at the configuration's reltol 1e-4.

A whole .ci/run on a clean clone of this build (empty HOME, 8 cores, 2026-12-24) took 38.5 minutes of wall time and 230 CPU minutes of runs, and ended SIGNOFF OPEN for bronze_spot (only the pending rows open) and SIGNOFF PASS for the slice. That is still over the 30 minutes that CI may take, against 64.4 minutes and 423 CPU minutes for the build before. Every figure of the run equals that of the build before. A second whole run, of the same benches with only documents changed, took 44.5 minutes and 264 CPU minutes with the same figures. Each of its runs took 10 to 30 % longer, the longest epsilon at slow_cold with 1,147 s, so the machine's speed varies between runs by that much. The table gives each bench's runs, timed from the deck's writing to the post script's record, with eight runs sharing the 8 cores.

| Bench | Runs | Wall time a run (s) | CPU minutes in all | Before (CPU minutes) | Notes |
|---|---|---|---|---|---|
| calibration | 15 | 312 to 374 | 85 | 206 | |
| wta | 24 | 157 to 245 | 74 | 104 | 72 sweeps in 2 mV steps and a transient a run, noopiter |
| epsilon | 3 | 446 to 956 | 34 | 44 | five flips from the transient fallback |
| supply | 1 | 693 | 12 | 13 | logic at transistor level |
| delay | 3 | 185 to 195 | 10 | 25 | 10 ns maximum step |
| channel | 3 | 150 to 167 | 8 | 23 | |
| powerdown | 1 | 282 | 5 | 6 | logic at transistor level |
| wake | 3 | 74 to 77 | 4 | 12 | |
| startup | 3 | 10 | under 1 | 1 | |
| clamp | 3 | a few tens | under 2 | under 2 | one DC sweep and eleven short decks (not timed by this method) |

signoff starts the runs in the order of the rows of the locked limits file, whatever the order of the benches in the configuration. The supply and powerdown rows come last, so both runs started 26.3 minutes into the sign-off, once the 214 CPU minutes of runs before them had been handed out, and supply's single run of 693 s ended it at 38 minutes. With every other run as it is, the sign-off cannot end before about 28 minutes, and it ends near 38 while supply takes over 10 minutes.

## Where the time goes

Most of the time is spent loading the kit's compact models. The calibration deck at tt without mismatch, run alone with plain ngspice on the extracted slice with the first logic view, took 683 s for 20,853 time points and 95,007 Newton iterations, 86 % of it in loading some 1,100 devices. 204 of those were the 51 kit port buffers of that logic view, and the extracted slice has 65 MOS devices against 41 in its schematic, for its fingers and dummies.

The time points come in bursts at the edges of digital signals. A row change costs about 570 time points, in bursts of 20 to 110 points at each edge of an obj, win or share line through its level shifter and at each output ramp, and the step regrows after each. An idle clock edge costs about 23. In the first logic view the port buffers' 1.2 V inverters switched at 15 to 37 V/ns and set steps of about 5 ps at every such edge (see the note on the logic path for the long benches).

We measured these changes, each on the calibration deck that signoff wrote at tt or on part of it, unless the row says otherwise:

| Change | Effect |
|---|---|
| logic bridged at its ports, port buffers as primitives (taken) | to 19.6 us, 20,125 Newton iterations and 101 s against 32,804 and 218 s, the same edges on every output; an idle clock edge 23 time points against 51, the first object row 574 against 713 |
| noopiter in the wta deck (taken) | 3,688 Newton iterations against 4,496 for eight sweeps at tt, the same sweeps; the same lead needed in all eight samples at slow_cold |
| default chgtol instead of 1e-15, rshunt 1e12 or the keeper | 12,256 to 12,487 time points against 20,853, 410 to 434 s against 683 s with the first logic view, the same decisions; stops in mismatch samples at slow_cold (see the note on the long benches' stop) |
| the bench clock as an XSPICE oscillator on the logic's clock net | stopped on 'timestep too small' at the first search step, 2.0 us (same note) |
| clock and pd through 1 kOhm and 5 fF output loads in place of kit buffers (taken) | some 90 fewer devices, and 10 % fewer Newton iterations over the first 6 us |
| the clock stopped after calibration (taken) | 48 fewer edges |
| trapezoidal integration | 24 % fewer points, but every failing sample still stopped |
| reltol 1e-3 in the supply and powerdown benches | both stopped on 'timestep too small', at 1.23 us (supply, tt) and 3.50 us (powerdown, fast_hot) |
| the epsilon sweeps ending 8 mV a code above the background, in place of 12 mV | at slow_cold the first seven trips were the same, and the run had not ended after 20 minutes, since its time goes into the fallbacks at the flips; stopped, not taken |

## What is left

- The supply run starts last and takes 693 s. Its logic runs at transistor level through the whole 17 us calibration at 2 MHz, although the logic draws 0.21 uA of the 275.1 uA total.
- The 214 CPU minutes ahead of supply, of which calibration takes 85 and wta 74. Each wta sweep starts from a fresh operating point, which takes about three quarters of the run's Newton iterations.
- The epsilon run at slow_cold, 956 s, from its four transient fallbacks at the comparator's fold (see the note on the epsilon sweeps).
