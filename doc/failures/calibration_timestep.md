# Calibration and channel stopping on "timestep too small" at slow_cold

The calibration bench with the extracted slice and the XSPICE logic ran through at tt, but at slow_cold without mismatch it stopped at 27.17 us with "Timestep too small" (`signoff sim signoff/bronze_spot.toml calibration --corner slow_cold --samples 0`, reltol 1e-3, gear, KLU). That is 170 ns after the object moved from pixel 4 to pixel 5 in the 2.2 V rows, while the comparators of both pixels switch. ngspice halved the step down to 6e-20 s and named no node ("cause unrecorded"), so no node was found.

Copies of the deck at slow_cold, each changed in one setting, ran as follows (scratch configuration, not kept):

| Change | Result | Wall time |
|---|---|---|
| none | stops at 27.17 us | 349 s to the stop |
| `cshunt=1f` | runs through, code 3, dark_no_object 1, objects 8 and 8 | 358 s |
| reltol 1e-4 | runs through, the same figures | 667 s |
| Sparse in place of KLU | runs through, the same figures | 1639 s |

At tt, two other copies stopped the same way, one with 13 ns pixel edges in place of 20 ns (at 17.30 us) and one with method=trap (at 22.61 us).

We take the cause to be the solver's and not the circuit's, since Sparse, a tighter tolerance or 1 fF on every node carries that run through with the same decisions. Sparse and reltol 1e-4 cost two to five times as much, so we tried cshunt first.

The long benches that run the XSPICE logic (channel, calibration, delay and wake) therefore add `cshunt=1f` to their reltol 1e-3. 1 fF is small beside the wire loads of 8 to 100 fF that the channel carries between blocks, and it can only slow an edge. With it the wake bench also ran through at slow_cold (`signoff sim signoff/bronze_spot.toml wake --corner slow_cold --samples 0`, 16.025 us). The delay bench, though, stopped the same way at slow_cold at 1.035 us, just after pd falls (`signoff sim signoff/bronze_spot.toml delay --corner slow_cold --samples 0`), so decision_delay is not measured there now. The channel bench ran through at slow_cold with 1 fF on the drawing of today (3 rows, both ties and the bright spot right).

The margin is thin. While the WTA input's dummies were held off in the drawing (see the note on those dummies), the channel bench stopped the same way at slow_cold at 20.07 us with 1 fF and ran through with 2 fF, but with 2 fF the calibration and wake benches stopped at 1.03 us, just after pd falls. The cause of the step collapse with KLU at reltol 1e-3 is not found, and cshunt is a workaround, not a fix. The benches at slow_cold with mismatch have not run with it.
