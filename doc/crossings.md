# Crossings

The sign-off corners move process, supply and temperature together. The crossings run each block's shortest bench once where they move apart: slow MOS at the low supply and cold, fast MOS hot at the low supplies, passives against transistors, and the two level shifters with their supplies crossed. The decision delay is also run with slow MOS hot at the low supplies (ss_hot_low), where a release at a bright background is slowest. A block that stops working or misses a row at a crossing is mended, and the case becomes a row of the sign-off configuration. A miss that is not mended stands in signoff/pending with its figure.

`make crossings` runs them all from crossings/crossings.toml, which uses the same blocks, options and extracted slice as the sign-off configuration, and writes each run's output to build/crossings/. None of them is part of CI. Each run below is `signoff sim crossings/crossings.toml BENCH --corner CORNER`, on the schematic except for the slice, which is extracted with its capacitance.

| Corner | MOS | Passives | vdda (V) | vddd (V) | Temperature (C) |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | 3.0 | 1.08 | -40 |
| fast_hot_low | ff | bcs | 3.0 | 1.08 | 85 |
| ss_bcs_passives | ss | bcs | 3.3 | 1.2 | 27 |
| ff_wcs_passives | ff | wcs | 3.3 | 1.2 | 27 |
| shifter_low_high | tt | typical | 3.6 | 1.08 | 27 |
| shifter_high_low | tt | typical | 3.0 | 1.32 | 27 |
| ss_hot_low | ss | wcs | 3.0 | 1.08 | 85 |

## Bias start-up

The startup bench releases pd with the supply up, and ramps the supply in 1 us and in 100 us with pd low. settle_us is the longest of the three times from the event until the reference current stays within 5 % of its final value. The specification's limit is 3 us.

| Corner | settle_us | Reference current (uA) | Result |
|---|---|---|---|
| slow_cold | 0.53 | 6.50 | pass |
| fast_hot_low | 0.43 | 11.09 | pass |
| ss_bcs_passives | 0.43 | 10.24 | pass |
| ff_wcs_passives | 0.54 | 7.19 | pass |
| shifter_low_high | 0.49 | 8.56 | pass |
| shifter_high_low | 0.48 | 8.45 | pass |

These runs include the weak sink on the start-up's sense node. The reference current follows the rppd resistor of the beta multiplier, so it is highest with bcs passives and lowest with wcs ones. The blocks that it biases are sized for that range.

## Level shifters

benches/shifters.sp drives level_up from a kit buffer into the load of the pd line, and level_down from an HV inverter into a kit buffer. Each delay runs from the input's mid-supply crossing to the output's. No row of the specification applies, so a shifter passes when its output reaches both rails and its delays stay within a few ns, against the logic's 500 ns clock period.

| Corner | up rise (ns) | up fall (ns) | down rise (ns) | down fall (ns) | Levels | Result |
|---|---|---|---|---|---|---|
| slow_cold | 1.09 | 2.98 | 0.17 | 1.83 | full rail | pass |
| fast_hot_low | 0.75 | 2.88 | -0.07 | 1.40 | full rail | pass |
| ss_bcs_passives | 0.88 | 2.75 | 0.04 | 1.48 | full rail | pass |
| ff_wcs_passives | 0.65 | 2.28 | -0.12 | 1.22 | full rail | pass |
| shifter_low_high | 0.87 | 2.67 | -0.06 | 2.05 | full rail | pass |
| shifter_high_low | 0.70 | 2.55 | -0.01 | 0.93 | full rail | pass |

A negative down rise is not an error. level_down's input inverter runs from vddd and trips well below half of vdda, so its output crosses mid-supply before the 20 ns input edge reaches half of vdda.

## Comparator clamp

The clamp bench opens the comparator's clamp loop at amp and gives the least phase margin over the net node currents. The specification's limit is 45 degrees.

| Corner | phase_margin_deg | At net current (nA) | Unity gain (MHz) | Result |
|---|---|---|---|---|
| slow_cold | 59.10 | -20 | 12.61 | pass |
| fast_hot_low | 50.61 | 20 | 9.29 | pass |
| ss_bcs_passives | 50.98 | 20 | 10.44 | pass |
| ff_wcs_passives | 48.73 | 20 | 8.93 | pass |
| shifter_low_high | 48.86 | 20 | 9.79 | pass |
| shifter_high_low | 50.38 | 20 | 9.51 | pass |

At ff_wcs_passives the first run found no operating point at zero net current without ngspice's transient fallback, which the bench counts as a failure. Its starting guess came from the nearest sweep point, on one side of the comparator's flip, with amp 1.5 V away from the balanced value. The bench now interpolates every net across the flip for that point. The rows above are from runs of the comparator with the lighter node and the 3.2 fF feedback capacitor (see the note on the decision delay). The sign-off corners gave 49.17 degrees at tt, 59.10 at slow_cold and 50.20 at fast_hot (`signoff sim signoff/bronze_spot.toml clamp --corner CORNER`).

## Slice

The slice bench steps the comparator node current of the extracted slice by +-1 uA and times obj and win to half of vdda. slice_decision_delay, the project's own row in signoff/slice.toml, takes the worse obj edge against 100 ns. The runs are of the comparator with the lighter node and the biased second stage.

| Corner | obj rise (ns) | obj fall (ns) | win rise (ns) | win fall (ns) | Result |
|---|---|---|---|---|---|
| slow_cold | 43.4 | 32.7 | 58.0 | 150.9 | pass |
| fast_hot_low | 41.9 | 28.3 | 61.1 | 160.9 | pass |
| ss_bcs_passives | 44.1 | 30.2 | 64.3 | 161.1 | pass |
| ff_wcs_passives | 42.7 | 30.1 | 59.6 | 164.7 | pass |
| shifter_low_high | 44.2 | 31.4 | 64.3 | 170.7 | pass |
| shifter_high_low | 42.6 | 29.1 | 59.6 | 154.6 | pass |

## Decision delay

The delay bench runs whole, with the logic, at ss_hot_low (`signoff sim crossings/crossings.toml delay --corner ss_hot_low`, 202 s in the last run). The calibration leaves code 2 there, since code 0 holds the dark frame. Its slowest changes release the pixels that passed into a uniform row. The first clamp's figures were taken when the calibration left code 3.

| Change | First clamp, code 3 (ns) | Lighter node, biased second stage, code 2 (ns) |
|---|---|---|
| high background to background only (1.8 V) | 570 | 280 |
| object 150 mV above 2.2 V to 2.2 V alone | 560 | 260 |
| worst of the eight changes | 570 | 280 |

benches/release.sp times the second of those releases without the logic, with code 2 held, the least code that a calibration can leave. Its figures (bronze_spot/figures/release.py) run from the start of the input edge until the OR output and each pixel's win line gated by its obj, as the logic gates them, hold the new row's decision, on a 10 ns grid. It is run as `signoff sim crossings/crossings.toml release --corner CORNER`. The limit of the specification is 500 ns, from the input step to a valid winner output.

| Corner | Release at code 2 (ns) | Object at code 2 (ns) | Result |
|---|---|---|---|
| slow_cold | 300 | 80 | pass |
| ss_hot_low | 260 | 70 | pass |
| tt | 170 | 70 | pass |
| fast_hot_low | 140 | 60 | pass |
| ss_bcs_passives | 180 | 60 | pass |
| ff_wcs_passives | 150 | 70 | pass |
| shifter_low_high | 140 | 70 | pass |
| shifter_high_low | 200 | 70 | pass |

With the first clamp the same release took 640 ns at slow_cold, 700 ns at ss_hot_low and 290 ns at tt. A win line alone stays high for up to about 140 ns after its obj has fallen, since the opened cell's output falls only at its sink current, which the logic's gating hides. The note on the decision delay gives the cause and the fix.

## Epsilon at the code in use

The epsilon transistor's gate is at vdda (pdb), so epsilon and its LSB follow the analog supply, while calibration sets the code at one supply only. benches/epsilon_code_in_use.sp holds code 2, the result of a calibration at 3.3 V at tt without mismatch, and measures its switching points against backgrounds of 1.3, 1.5 and 2.2 V with the held outputs of the epsilon bench, on the same row netlist (benches/epsilon_row.inc). In each run it also measures code 2 and code 31 at 1.3 V with vdda at 3.3 V, as the reference, after taking the hold level again at 3.3 V. The dark change is the epsilon at 1.3 V less that reference, in LSB at 3.3 V (code 31 at 1.3 V over 31, 4.827 mV). The switching points are interpolated to about 0.01 mV.

The run is `signoff sim -j 3 crossings/crossings.toml epsilon_code_in_use --corner tt --at vdd=3.0,3.3,3.6`, on the extracted slice, 26 to 27 s a run. Every operating point converged by gmin stepping.

| vdda (V) | Hold level (V) | Epsilon at 1.3 V (mV) | Epsilon at 1.5 V (mV) | Epsilon at 2.2 V (mV) | Dark change (LSB) |
|---|---|---|---|---|---|
| 3.0 | 1.393 | 8.41 | 7.04 | 3.96 | -0.56 |
| 3.3 | 1.687 | 11.12 | 9.53 | 5.72 | 0 |
| 3.6 | 1.978 | 14.06 | 12.28 | 7.81 | +0.61 |

A fall of 0.3 V takes about a quarter of epsilon at the code in use, so above code 8 it takes more than the two codes of guard, and the dark frame can flag. The code holds only near the vdda at which it was set. At the fixed code the ratio of epsilon at 1.5 V over 2.2 V stays at or above 1.57 (3.6 V).

## Epsilon

The epsilon bench holds pixel 0's copy and unit outputs at the comparator's balance level and takes the switching point where the copy's current equals the unit's, against backgrounds of 1.3, 1.5 and 2.2 V at codes 2, 3, 4, 16 and 31. It gives epsilon_adaptation as the least ratio of epsilon at 1.5 V over 2.2 V, and also prints V_DS of the epsilon transistor and the LSB at 1.3 V. The specification's limit on the ratio is 1.5, and the plan keeps the LSB between 4 and 6 mV. The runs are `signoff sim -j 3 crossings/crossings.toml epsilon --corner slow_cold,fast_hot_low,ss_bcs_passives,ff_wcs_passives,shifter_low_high,shifter_high_low`, on the extracted slice, 39 to 57 s a run. Every operating point converged by gmin stepping, with no transient fallback. The comparator with the lighter node balances about 0.15 V higher than the first clamp, and that hold level lowered each ratio by 0.03 to 0.06.

| Corner | Ratio, least (code) | Epsilon at code 2, 1.5 V (mV) | LSB at 1.3 V (mV) | V_DS at 1.3 and 2.2 V (V) | Hold level (V) | Result |
|---|---|---|---|---|---|---|
| slow_cold | 1.831 (2) | 8.60 | 4.53 | 1.579, 1.068 | 1.227 | pass |
| fast_hot_low | 1.789 (2) | 7.50 | 3.04 | 1.715, 1.208 | 1.536 | pass; LSB below the plan |
| ss_bcs_passives | 1.724 (2) | 8.15 | 4.18 | 1.897, 1.390 | 1.516 | pass |
| ff_wcs_passives | 1.605 (2) | 11.17 | 5.58 | 1.894, 1.373 | 1.847 | pass |
| shifter_low_high | 1.573 (2) | 12.28 | 6.14 | 2.151, 1.631 | 1.978 | pass; LSB above the plan |
| shifter_high_low | 1.775 (2) | 7.04 | 3.62 | 1.647, 1.137 | 1.393 | pass; LSB below the plan |

Code 2 gives the least ratio at every crossing. The LSB follows vdda, because the epsilon transistor's gate is at vdda, so it leaves the plan's 4 to 6 mV at the low and high analog supply with the opposite process. No row of the specification bounds it, and calibration sets the code at the supply in use. The flip sweep of the bench before found no operating point for code 16 at 2.2 V at ss_bcs_passives. The held outputs measure that point (25.28 mV), and the note on the epsilon sweeps compares both methods there.
