# Epsilon sweeps without operating points under KLU

The epsilon bench ramps pixel 0 in a DC sweep from the background upwards and reads the level where obj0 rises. Each of its nine sweeps starts from a fresh operating point. With KLU, after the sink on the bias generator's start-up node (see the note on that node), three of the nine sweeps still failed at tt, and one or two at slow_cold and fast_hot. Two causes remained, one in the slice and one in the bench.

## WTA source without a DC path

The source of the WTA input device (src) connects only to that device's channel and to the gating switch. While the pixel does not pass, the switch is open, and src can carry no current. Its level is then set by the leakage of the off switch and of the junctions, at fA, and the cell's load diode carries the same fA. The seven cells at the background are in that state in every sweep, and the ramped pixel's cell leaves it at the flip.

Plain ngspice runs of the decks that signoff wrote, one sweep each with 1 mV steps, showed it:

| Corner | Sweep | Change | Result | Wall time |
|---|---|---|---|---|
| slow_cold | code 4 at 1.5 V | none | stops at the flip, 1.518 V, after every fallback fails | 185 s |
| slow_cold | code 4 at 1.5 V | 1 GOhm from src to vss in the slice | runs through, trip 1.5176 V | 16 s |
| tt | code 4 at 1.3 V | 1 GOhm from src to vss in the slice | no operating point at the start | 185 s |
| tt | code 4 at 1.3 V | 1 GOhm on src and on the load diode | runs through | 8 s |
| tt | code 4 at 1.3 V | 1 TOhm on every node (rshunt) | runs through | 7 s |

The gating switch now parks src while it is open, and the park device and its sink are drawn in the slice. Without rshunt, though, `signoff sim signoff/bronze_spot.toml epsilon --corner slow_cold` on the slice with that keeper still failed dynamic gmin, true gmin and source stepping, and the transient fallback, at a sweep start. The node that needs the shunt there has not been found, so the epsilon decks keep `rshunt=1e12`. That is about 1.5 pA on a comparator node, against 50 nA for one code of epsilon current a pixel.

## Too few Newton iterations at the flip

At the flip, obj0 closes the gating switch, and vcom moves from ground to 1.32 V (tt, 2.2 V background) as the ramped pixel's cell takes the whole tail current. The default of 50 Newton iterations a sweep point (itl2) was not enough for that step. With rshunt alone, the tt run (`signoff sim signoff/bronze_spot.toml epsilon --corner tt`, 6.8 minutes) lost code 4 and code 16 at 2.2 V, and slow_cold (5.8 minutes) lost code 4 at 2.2 V, each at the flip. With the gating switches held open, or held closed, for the whole sweep, code 4 at tt passed the flip in a sweep from 2.205 V, so the comparator alone was not at fault. With itl2 = 500 both tt sweeps ran through, with trips of 2.2105 V and 2.2335 V (51 s and 26 s). The decks now also set itl1 = 500 for the operating point.

## Runs

With both settings and the final start-up sink, `signoff sim signoff/bronze_spot.toml epsilon --corner CORNER` measured all nine trips at every corner, in 1 mV steps. Every operating point converged by dynamic gmin stepping, with no transient fallback. The figures come from the extracted slice, with the other blocks on the schematic.

| Corner | ratio (code 4) | ratio, codes 16 and 31 | lsb_mv_1p3 | vds_1p3 (V) | vds_1p5 (V) | vds_2p2 (V) | Wall time |
|---|---|---|---|---|---|---|---|
| tt | 1.857 | 2.194, 2.264 | 4.813 | 1.898 | 1.787 | 1.383 | 3.5 min |
| slow_cold | 2.323 | 2.783, 2.974 | 4.532 | 1.579 | 1.470 | 1.068 | 6.4 min |
| fast_hot | 1.743 | 1.919, 1.931 | 5.065 | 2.218 | 2.107 | 1.700 | 3.7 min |

## After the src keeper

In the whole .ci/run with the keeper drawn, four of the nine sweeps at slow_cold (code 4, 16 and 31 at 2.2 V, code 31 at 1.5 V) and one at fast_hot (code 4 at 1.3 V) took an operating point from ngspice's transient fallback. Before the keeper every one converged by gmin stepping. The ratios and LSBs are unchanged (1.857, 2.323 and 1.743 at tt, slow_cold and fast_hot), but the slow_cold run took 1,296 s against 438 s at most before. At the crossing of ss MOS with bcs passives the fallback also failed for code 16 at 2.2 V, so that crossing has no figure. On the slow_cold deck that signoff wrote, cut to code 4 at 2.2 V, the fallback cost 162 s, and with the keeper's two devices and their capacitors taken out of the extracted netlist the same sweep converged by gmin stepping (34 s), with the same trip of 2.20756 V.

The fallback comes at the flip, not at the sweep's start. Every sweep's log shows two operating points, the start and one more at the flip, and only the second falls back. On the cut deck swept from 2.2070 V to 2.2085 V in 0.1 mV steps, the first stage's output (amp) fell 1.7974, 1.7749 and then 0.6542 V, while the comparator node moved from 1.0935 V to 1.1016 V and went on rising to 1.226 V. The slope of amp grows without bound at 2.2076 V, so the comparator's DC curve folds back there, and the step to the other branch cannot be taken by Newton iteration from the last point, even with 500 iterations. ngspice then solves a fresh operating point, and at 2.2 V after the keeper its gmin and source stepping end on the branch that no longer exists there. The fold is the comparator's own small hysteresis, through the node's 0.13 V move at the flip.

These did not remove or cheapen the fallback on the cut deck: noopiter, itl1 100, gminfactor 3, and the fallback's own transient shortened to 2 us or 1 us (later points then failed again) or run with a 500 ns or 1 us step (the same time). A transient ramp of the pixel in place of the DC sweep avoided the fold, in 45 to 60 s, but read the trip 3.7, 5.4 and 8.0 mV late at 5, 10 and 20 mV/us against the fold at 2.20766 V, which is as large as an LSB. The bench therefore keeps the DC sweep and its fallbacks.
