# CPU time of the benches

The benches run with KLU, except the wta bench (Sparse, see the note on the WTA operating points), and every bench that holds slices simulates the slice extracted from its layout. The long benches (channel, calibration, delay, wake) run at reltol 1e-3 with chgtol 1e-15, start from zero with a supply ramp, and run the logic as XSPICE primitives. The supply and powerdown benches run the logic at transistor level.

A whole .ci/run on a clean clone of this build (empty HOME, 8 cores, 2026-12-23) took 53.9 minutes of wall time and 370 CPU minutes, and ended SIGNOFF OPEN for bronze_spot (only the pending rows open) and SIGNOFF PASS for the slice. That is over the 30 minutes that CI may take. The table gives each bench's runs in that sign-off run, timed from the deck's writing to the post script's record, with eight runs sharing the 8 cores.

| Bench | Runs | Wall time a run (s) | CPU minutes in all | Notes |
|---|---|---|---|---|
| calibration | 15 | 733 to 889 | 200 | about 25,000 time points a run, 40 % more than before chgtol |
| wta | 24 | 181 to 245 | 84 | 72 sweeps and a transient a run, every operating point by gmin stepping |
| delay | 3 | 421 to 493 | 22 | 10 ns maximum step |
| channel | 3 | 405 to 421 | 21 | |
| epsilon | 3 | 245 to 438 | 16 | nine DC sweeps in 1 mV steps |
| supply | 1 | 644 | 11 | logic at transistor level |
| wake | 3 | 207 to 223 | 11 | |
| powerdown | 1 | 288 | 5 | logic at transistor level |
| startup | 3 | 10 to 12 | 1 | |
| clamp | 3 | a few tens | under 2 | one DC sweep and eleven short decks (not timed by this method) |

The calibration bench is over half of the total. Its cost comes from about 46 time points at every clock edge (every 250 ns) and several hundred at every row change (about 500 before chgtol was set), with some 1,100 compact-model devices loaded at each point, 504 of them in the eight extracted slices. A longer maximum step changed neither. Shorter rows or pixel edges would cut the points, but the rows must stay longer than the slowest decision (470 ns at slow_cold), and a copy with 13 ns pixel edges stopped before chgtol was set. To fit in 30 minutes, the run must lose about 130 CPU minutes, which this build does not yet do.

Before this build, the whole run was stopped by hand after 21 minutes, and a run on the check machine took 61 minutes while most calibration runs stopped early on "timestep too small". The first build's whole run (Sparse, d_cosim, schematic) took 51.5 minutes and 364 CPU minutes.
