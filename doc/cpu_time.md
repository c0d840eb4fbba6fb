# CPU time of the benches

The benches run with KLU, except the wta bench (Sparse, see the note on the WTA operating points), and every bench that holds slices simulates the slice extracted from its layout, now with the keeper that parks src while the gating switch is open. The long benches (channel, calibration, delay, wake) run at reltol 1e-3 with chgtol 1e-15, start from zero with a supply ramp, and run the logic as XSPICE primitives, with the clock and pd driven through 1 kOhm and the outputs loaded by 5 fF. The calibration bench stops its clock after calibration. The supply and powerdown benches run the logic at transistor level.

A whole .ci/run on a clean clone of this build (empty HOME, 8 cores, 2026-12-23) took 64.4 minutes of wall time and 423 CPU minutes, and ended SIGNOFF OPEN for bronze_spot (only the pending rows open) and SIGNOFF PASS for the slice. That is over the 30 minutes that CI may take, and longer than the 53.9 minutes and 370 CPU minutes of the build before. The table gives each bench's runs in that sign-off run, timed from the deck's writing to the post script's record, with eight runs sharing the 8 cores.

| Bench | Runs | Wall time a run (s) | CPU minutes in all | Before (CPU minutes) | Notes |
|---|---|---|---|---|---|
| calibration | 15 | 712 to 920 | 206 | 200 | clock stopped after calibration |
| wta | 24 | 192 to 339 | 104 | 84 | 72 sweeps in 2 mV steps and a transient a run |
| epsilon | 3 | 538 to 1,296 | 44 | 16 | five sweep starts from the transient fallback |
| delay | 3 | 458 to 522 | 25 | 22 | 10 ns maximum step |
| channel | 3 | 448 to 470 | 23 | 21 | |
| supply | 1 | 782 | 13 | 11 | logic at transistor level |
| wake | 3 | 212 to 242 | 12 | 11 | |
| powerdown | 1 | 350 | 6 | 5 | logic at transistor level |
| startup | 3 | 11 to 13 | 1 | 1 | |
| clamp | 3 | a few tens | under 2 | under 2 | one DC sweep and eleven short decks (not timed by this method) |

signoff starts the benches in the order of the configuration, so delay, wake, supply and powerdown started only once the last calibration runs were under way, about 48 minutes into the run, and supply's single 782 s run ended it.

## Where the time goes

The calibration deck at tt without mismatch, run alone with plain ngspice on the extracted slice before the keeper, took 683 s for 20,853 time points and 95,007 Newton iterations, 86 % of it in loading the 1,100 compact-model devices. Each clock edge costs about 60 time points (the 1 ns ramp through the port buffer, then the regrowth of the step after the edge's breakpoint), and each row change about 850. The object rows are 69 % of the points.

We measured these changes on that deck or on its first 6 us:

| Change | Effect |
|---|---|
| default chgtol instead of 1e-15, rshunt 1e12 or the keeper | 12,256 to 12,487 time points, 410 to 434 s, the same decisions; stops in mismatch samples at slow_cold (see the note on the long benches' stop) |
| clock and pd through 1 kOhm and 5 fF output loads in place of kit buffers | some 90 fewer devices, and 10 % fewer Newton iterations over the first 6 us |
| the clock stopped after calibration | 48 fewer edges, about 17 % of the points of a run without chgtol |
| trapezoidal integration | 24 % fewer points, but every failing sample still stopped |
| wta sweeps with noopiter | about 25 % less time for one pair of sweeps at tt (not taken up) |

In the sign-off run these gains did not show. The calibration runs took as long as before, and the wta and epsilon runs took longer, the epsilon bench because five of its sweep starts needed the transient fallback once the keeper was in (see the note on the epsilon sweeps). To fit in 30 minutes the run must lose some 180 CPU minutes, which this build does not do.
