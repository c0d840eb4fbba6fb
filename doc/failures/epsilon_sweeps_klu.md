# Epsilon sweeps without operating points under KLU

The epsilon bench measures the filter's switching point with pixel 0's two outputs held apart. The row is the channel's own filter row (level shifters, bias, the eight V-to-I converters, average and eps_dac), and pixels 1 to 7 keep their extracted slices on their comparator nodes. Pixel 0's copy output and its unit output each have a voltage source at the comparator's balance level. The switching point is the ramp level where the copy's current equals the unit's, interpolated between sweep points. One source on the joined node would measure the clamp followers instead (Design review of the channel plan, finding 30).

## Cause

The bench used to ramp pixel 0 of the whole channel in 1 mV DC steps and read the level where obj0 rose. The comparator's DC curve folds back at its trip, through the node's 0.13 V move at the flip, so no sweep point could reach the other branch by Newton iteration and every sweep solved a fresh operating point at the flip. After the gating switch got its src keeper, some of those converged only by ngspice's transient fallback, and at ss MOS with bcs passives one did not converge at all.

Earlier, two other faults made flip sweeps fail under KLU. src had no DC path while the switch was open (mended by the keeper drawn in the slice), and 50 Newton iterations a point were too few for vcom's step at the flip (itl2 = 500). Neither applies to the held outputs, so the deck no longer sets rshunt, itl1 or itl2. These did not remove the fallback on the flip sweep: noopiter, itl1 100, gminfactor 3, and a shorter fallback transient. A transient ramp avoided the fold but read the trip 3.7 to 8.0 mV late.

## Fix

The hold level is read on node1 from an operating point at code 0 with a uniform 1.5 V row, before the sweeps. At code 0 a uniform row leaves almost no net current on a comparator node, so pixels 1 to 7 sit at their comparators' balance. We compared it with node0 at the last 1 mV point before each flip of codes 4 and 31 at 1.3, 1.5 and 2.2 V, on the flip decks that signoff wrote:

| Corner | node0 before the flip (V) | Hold level (V) |
|---|---|---|
| tt | 1.5251 to 1.5260 | 1.5249 |
| slow_cold | 1.0929 to 1.0933 | 1.0928 |
| fast_hot | 1.9328 to 1.9351 | 1.9303 |

At tt a hold level 100 mV higher or lower moved the twelve switching points by 0.05 to 0.13 mV, so the 5 mV between the two levels is negligible. A 10 mV ramp step gave the same switching points as a 0.25 mV step within 0.01 mV.

Each code runs as one nested DC sweep, with the ramp above the background inside and the background stepped from 1.3 to 2.2 V in 0.1 V outside. A run then solves five fresh operating points, one at code 0 and one for each code. With a separate sweep for each background, the fresh operating point at code 4 and 2.2 V failed at shifter_low_high (vdda 3.6 V, vddd 1.08 V), through dynamic gmin, true gmin and source stepping and the transient fallback. A 1 TOhm resistor from ground to any one of vcom, src, bank or even vin0 let it converge, so no node lacks a DC path there and rshunt would only have changed the numerics. The deck checks that the copy's surplus rises from below zero to above it in every background block, since meas counts rising zeros over the whole nested sweep.

The bench also measures code 3, the code that calibration leaves when no trial flags (Design review of the channel plan, finding 23).

## Comparison with the flip sweep

Epsilon in mV, flip sweep first and held outputs second, from the runs below. The flip sweep's 1 mV steps put its trip anywhere within about 0.5 mV of the true switching point, or about 0.44 mV of epsilon. The two methods differ by at most 0.45 mV over the 35 points that both measured.

| Corner | Code | 1.3 V | 1.5 V | 2.2 V |
|---|---|---|---|---|
| tt | 4 | 20.56, 20.72 | 17.06, 17.38 | 9.19, 8.92 |
| tt | 16 | 78.31, 78.11 | 64.31, 64.67 | 29.31, 29.15 |
| tt | 31 | 149.19, 149.56 | 123.81, 123.83 | 54.69, 54.67 |
| slow_cold | 4 | 19.74, 19.42 | 15.37, 15.54 | 6.61, 6.71 |
| slow_cold | 16 | 73.12, 73.10 | 57.37, 57.57 | 20.61, 20.17 |
| slow_cold | 31 | 140.49, 140.21 | 110.74, 110.46 | 37.24, 37.32 |
| fast_hot | 4 | 24.03, 23.68 | 20.53, 20.23 | 11.78, 11.51 |
| fast_hot | 16 | 83.53, 83.34 | 71.28, 71.00 | 37.15, 37.33 |
| fast_hot | 31 | 157.02, 157.43 | 134.28, 134.30 | 69.53, 69.75 |
| ss_bcs_passives | 4 | 17.94, 17.86 | 15.31, 14.94 | 7.44, 7.52 |
| ss_bcs_passives | 16 | 67.81, 67.60 | 55.56, 55.93 | no operating point, 25.28 |
| ss_bcs_passives | 31 | 129.94, 129.58 | 107.19, 107.27 | 47.69, 47.68 |

Flip sweeps in 0.1 mV steps on the same decks put the trip within 0.05 mV of the held outputs' switching point: 2.22306 V against 2.22305 V (slow_cold, code 16, 2.2 V), 2.20666 V against 2.20661 V (slow_cold, code 3, 2.2 V), 1.51865 V against 1.51860 V and 2.21084 V against 2.21087 V (fast_hot, code 3, 1.5 and 2.2 V). The fold of code 4 at 2.2 V at slow_cold, found at 2.20766 V in 0.1 mV steps, compares with 2.20767 V.

## Runs

The flip sweeps are `signoff sim signoff/bronze_spot.toml epsilon --corner slow_cold,tt,fast_hot -j 2` and `signoff sim crossings/crossings.toml epsilon --corner ss_bcs_passives -j 1` on the bench before this change. The held outputs are `signoff sim signoff/bronze_spot.toml epsilon --corner tt,slow_cold,fast_hot -j 2` and the crossing run in the crossings record. All are on the extracted slice, with four to six ngspice runs sharing the 8 cores. Times run from the deck's writing to the post script's record.

| Corner | Ratio, least (code) | Ratio at code 4 | lsb_mv_1p3 | vds_1p3, vds_1p5, vds_2p2 (V) | Transient fallbacks | Wall time |
|---|---|---|---|---|---|---|
| tt, flip sweep | 1.857 (4) | 1.857 | 4.813 | 1.898, 1.787, 1.383 | 0 | 511 s |
| tt, held | 1.861 (3) | 1.949 | 4.825 | 1.898, 1.787, 1.383 | 0 | 33 s |
| slow_cold, flip sweep | 2.323 (4) | 2.323 | 4.532 | 1.579, 1.470, 1.068 | 4 | 1,144 s |
| slow_cold, held | 2.165 (3) | 2.316 | 4.523 | 1.579, 1.470, 1.068 | 0 | 34 s |
| fast_hot, flip sweep | 1.743 (4) | 1.743 | 5.065 | 2.218, 2.107, 1.700 | 1 | 708 s |
| fast_hot, held | 1.711 (3) | 1.758 | 5.078 | 2.218, 2.107, 1.700 | 0 | 30 s |
| ss_bcs_passives, flip sweep | not measured | | | 1.897, 1.789, 1.390 | 2, one failed | 988 s |
| ss_bcs_passives, held | 1.907 (3) | 1.985 | 4.180 | 1.897, 1.789, 1.390 | 0 | 30 s |

Code 3 gives the least ratio at every corner, and fast_hot sets the row at 1.711 against the limit of 1.5. The ratios at code 4 move by up to 0.09, which is the flip sweep's quantization of the small epsilon at 2.2 V (9.19 against 8.92 mV at tt). The design review's 1.764 for code 3 at fast_hot came from the same 1 mV steps, and the 0.1 mV flip sweeps above confirm 1.711.
