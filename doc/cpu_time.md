# CPU time of the benches

The benches now run with KLU, the long benches at reltol 1e-3 with the logic as XSPICE primitives, and every bench that holds slices simulates the slice extracted from its layout. We have not yet made a whole sign-off run in this state, because two benches still spend most of their time finding operating points (below), and the run would take about an hour. The times below are single runs by `signoff sim signoff/bronze_spot.toml BENCH --corner CORNER --samples 0`, one thread a run, on the 8-core machine while up to seven other ngspice runs shared it, so they are wall times of a loaded machine and read high.

| Bench | Runs in sign-off | Measured run | Wall time (s) | Notes |
|---|---|---|---|---|
| calibration | 15 | tt | 429 | 17,442 time points, 5,106 of them rejected; 87 % of the time goes to loading the device models |
| calibration | | slow_cold, with cshunt 1 fF | 358 | without cshunt the run stopped at 27.2 us (see the note on the calibration stopping on "timestep too small") |
| wta | 24 | tt | 1092 | 42 of the first 59 sweeps found their operating point only by ngspice's transient fallback |
| epsilon | 3 | tt | 1388 | nine DC sweeps of 4,572 points in all, each starting from a transient operating point |
| channel | 3 | tt | 242 | with cshunt 1 fF; 333 s before it, on a busier machine |
| delay | 3 | tt | 295 | |
| wake | 3 | tt | 117 | |
| supply | 1 | tt | 739 | logic at transistor level |
| powerdown | 1 | fast_hot | 298 | logic at transistor level |
| clamp | 3 | tt, slow_cold, fast_hot | 16 to 27 | one DC sweep and eleven short decks |
| startup | 3 | crossings | 10 to 12 | |

In the calibration run, the clock edges set a floor of about 46 time points every 250 ns, and each row change adds about 500. A longer maximum step (100 ns or 200 ns) changed neither the count nor the time. Shorter rows cut the time, but a copy with 13 ns pixel edges stopped on "timestep too small", so the rows stay at 0.75 us with 20 ns edges.

The wta runs with the drawn dummies held off (mismatch samples 1 to 5 at tt, from a worktree of that change) took 6 to 16 minutes each at 0.5 mV steps where they finished (three of five, while two were still running after 17 minutes), and 10 to 31 of the sweeps that each had run by then started from a transient operating point. The wta sweeps now step the lead by 1 mV, which halves their points but not their operating points.

Scaled from these runs, the sign-off run comes to about 100 CPU minutes of calibration, about 15 each of channel, delay and wake, 17 of supply and powerdown together and a few of the short benches, but about 200 of wta (8 minutes a run) and 70 of epsilon. That is about 420 CPU minutes against the 240 that 8 cores give in 30 minutes. The wta and epsilon benches must find their operating points without the transient fallback before CI can fit.

The first build's whole sign-off run (Sparse, d_cosim, schematic) took 51.5 minutes of wall time and 364 CPU minutes on a clean clone.
