# CPU time of the benches

The benches now run with KLU, the long benches at reltol 1e-3 with the logic as XSPICE primitives, and every bench that holds slices simulates the slice extracted from its layout. A whole .ci/run on a clean clone of this build, while the WTA input's dummies were held off in the drawing (a change since taken back), was started and stopped by hand after 21 minutes, when it had finished only the channel bench and two of the wta bench's 24 runs, because two benches still spend most of their time finding operating points (below) and the run would take well over an hour. The times below are single runs by `signoff sim signoff/bronze_spot.toml BENCH --corner CORNER --samples 0`, one thread a run, on the 8-core machine while up to seven other ngspice runs shared it, so they are wall times of a loaded machine and read high.

| Bench | Runs in sign-off | Measured run | Wall time (s) | Notes |
|---|---|---|---|---|
| calibration | 15 | tt | 429 | 17,442 time points, 5,106 of them rejected; 87 % of the time goes to loading the device models |
| calibration | | slow_cold, with cshunt 1 fF | 358 | without cshunt the run stopped at 27.2 us (see the note on the calibration stopping on "timestep too small") |
| wta | 24 | tt | 756 | 56 of the 72 sweeps found their operating point only by ngspice's transient fallback (see the note on the WTA bench operating points); 1092 s on a busier machine |
| epsilon | 3 | tt | 210 | nine DC sweeps of 1 mV steps, 2,295 points in all, every operating point by gmin stepping; 384 s at slow_cold and 220 s at fast_hot |
| channel | 3 | tt | 242 | with cshunt 1 fF; 333 s before it, on a busier machine |
| delay | 3 | tt | 295 | |
| wake | 3 | tt | 117 | |
| supply | 1 | tt | 739 | logic at transistor level |
| powerdown | 1 | fast_hot | 298 | logic at transistor level |
| clamp | 3 | tt, slow_cold, fast_hot | 16 to 27 | one DC sweep and eleven short decks |
| startup | 3 | crossings | 10 to 12 | |

In the calibration run, the clock edges set a floor of about 46 time points every 250 ns, and each row change adds about 500. A longer maximum step (100 ns or 200 ns) changed neither the count nor the time. Shorter rows cut the time, but a copy with 13 ns pixel edges stopped on "timestep too small", so the rows stay at 0.75 us with 20 ns edges.

The eight wta runs at tt with the dummies held off took 3714 s with two at a time (`signoff sim -j 2`), about 15 minutes a run, and started 10 to 65 of their 72 sweeps each from a transient operating point. The cause is the load of the extracted slice's fingers on vbn during gmin stepping (see the note on the WTA input dummies). The wta sweeps now step the lead by 1 mV, which halves their points but not their operating points.

Scaled from these runs, the sign-off run comes to about 100 CPU minutes of calibration, about 15 each of channel, delay and wake, 17 of supply and powerdown together and a few of the short benches, but about 300 of wta (12 to 15 minutes a run) and 70 of epsilon. That is about 520 CPU minutes against the 240 that 8 cores give in 30 minutes. The wta and epsilon benches must find their operating points without the transient fallback before CI can fit.

In that stopped CI run, with eight runs at a time on the 8 cores, the channel bench took 511 s at tt and 492 s at fast_hot, and stopped at slow_cold on "timestep too small" at 20.07 us after 249 s (see the note on the calibration and channel stopping on "timestep too small"). Of the ten wta runs that had started, the two that finished (tt samples 1 and 4) took 736 s and 693 s, and the eight others had run for 446 to 1184 s without finishing. Each had started 8 to 27 of its sweeps from a transient operating point.

The first build's whole sign-off run (Sparse, d_cosim, schematic) took 51.5 minutes of wall time and 364 CPU minutes on a clean clone.
