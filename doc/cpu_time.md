# CPU time of the benches

We measured the benches on the whole sign-off run that .ci/run made on a clean clone on 2026-12-22, with nothing else running on the 8 cores. The CI run took 51.5 minutes of wall time and 364 minutes of CPU time, of which the tests and the logic build take under a minute. Each run's time below is the span from its deck being written to its log being closed, with up to 8 runs at once, so it is close to the run's CPU time.

| Bench | Runs | Sum of runs (min) | Longest run (min) |
|---|---|---|---|
| calibration | 15 | 207.5 | 22.9 |
| wta | 24 | 65.7 | 5.3 |
| delay | 3 | 24.3 | 12.7 |
| epsilon | 3 | 22.7 | 13.1 |
| channel | 3 | 21.8 | 11.4 |
| wake | 3 | 13.1 | 6.8 |
| supply | 1 | 9.6 | 9.6 |
| powerdown | 1 | 4.5 | 4.5 |
| startup | 3 | 0.5 | 0.2 |
| logic (Icarus) | 1 | under 0.5 | under 0.5 |
| faults check (startup_device_tied_off) | 3 | 10 s in all | |

The calibration bench dominates. Its 15 runs (5 mismatch samples at each corner) take about 55 % of the CPU time, and its slowest runs, at slow_cold, set the wall time of the whole run. The CPU table of the Bronze-Spot architecture (Corners, benches and CPU) allows 5 minutes a calibration run and about 210 CPU minutes for all of CI, so both are over budget. The comparator's clamp slowed the runs at slow_cold, where ngspice's matrix factorisation takes about twice as long as without it, and the calibration bench's operating point now converges only by ngspice's transient fallback, which the sign-off notes.

The clamp bench came after that run. With the comparator's feedback capacitor, `signoff sim signoff/bronze_spot.toml clamp --corner CORNER` took 16 s of CPU at tt, 25 s at slow_cold and 16 s at fast_hot, on a machine shared with other work. Each run is one DC sweep and eleven short decks, one for each net node current.
