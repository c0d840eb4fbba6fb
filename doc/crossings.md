# Crossings

The sign-off corners move process, supply and temperature together. The crossings run each block's shortest bench once where they move apart: slow MOS at the low supply and cold, fast MOS hot at the low supplies, passives against transistors, and the two level shifters with their supplies crossed. A block that stops working or misses a row at a crossing is mended, and the case becomes a row of the sign-off configuration. A miss that is not mended stands in signoff/pending with its figure.

`make crossings` runs them all from crossings/crossings.toml, which uses the same blocks, options and extracted slice as the sign-off configuration, and writes each run's output to build/crossings/. None of them is part of CI. Each run below is `signoff sim crossings/crossings.toml BENCH --corner CORNER`, on the schematic except for the slice, which is extracted with its capacitance.

| Corner | MOS | Passives | vdda (V) | vddd (V) | Temperature (C) |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | 3.0 | 1.08 | -40 |
| fast_hot_low | ff | bcs | 3.0 | 1.08 | 85 |
| ss_bcs_passives | ss | bcs | 3.3 | 1.2 | 27 |
| ff_wcs_passives | ff | wcs | 3.3 | 1.2 | 27 |
| shifter_low_high | tt | typical | 3.6 | 1.08 | 27 |
| shifter_high_low | tt | typical | 3.0 | 1.32 | 27 |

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
| slow_cold | 52.27 | -20 | 7.49 | pass |
| fast_hot_low | 51.56 | 100 | 13.94 | pass |
| ss_bcs_passives | 55.57 | -100 | 15.16 | pass |
| ff_wcs_passives | 56.39 | 20 | 5.23 | pass |
| shifter_low_high | 57.41 | 20 | 5.74 | pass |
| shifter_high_low | 53.18 | -100 | 14.00 | pass |

At ff_wcs_passives the first run found no operating point at zero net current without ngspice's transient fallback, which the bench counts as a failure. Its starting guess came from the nearest sweep point, on one side of the comparator's flip, with amp 1.5 V away from the balanced value. The bench now interpolates every net across the flip for that point, and the rows above are from runs with that change. The sign-off corners gave 50.15 degrees at tt, 52.27 at slow_cold and 54.99 at fast_hot with it (`signoff sim signoff/bronze_spot.toml clamp --corner CORNER`).

## Slice

The slice bench steps the comparator node current of the extracted slice by +-1 uA and times obj and win to half of vdda. slice_decision_delay, the project's own row in signoff/slice.toml, takes the worse obj edge against 100 ns. The runs include the keeper that parks src while the gating switch is open, which made win rise about 20 ns faster and win fall about 11 ns slower than before it.

| Corner | obj rise (ns) | obj fall (ns) | win rise (ns) | win fall (ns) | Result |
|---|---|---|---|---|---|
| slow_cold | 55.3 | 53.8 | 69.9 | 170.8 | pass |
| fast_hot_low | 54.5 | 38.9 | 73.9 | 169.9 | pass |
| ss_bcs_passives | 59.1 | 42.5 | 79.3 | 171.8 | pass |
| ff_wcs_passives | 60.3 | 36.8 | 77.3 | 169.7 | pass |
| shifter_low_high | 64.1 | 36.2 | 84.4 | 173.7 | pass |
| shifter_high_low | 55.4 | 44.8 | 72.5 | 168.9 | pass |

## Epsilon at the code in use

The epsilon transistor's gate is at vdda (pdb), so epsilon and its LSB follow the analog supply, while calibration sets the code at one supply only. benches/epsilon_code_in_use.sp holds code 3, the result of a calibration at 3.3 V at tt, and measures its switching points against backgrounds of 1.3, 1.5 and 2.2 V with the held outputs of the epsilon bench, on the same row netlist (benches/epsilon_row.inc). In each run it also measures code 3 and code 31 at 1.3 V with vdda at 3.3 V, as the reference, after taking the hold level again at 3.3 V. The dark change is the epsilon at 1.3 V less that reference, in LSB at 3.3 V (code 31 at 1.3 V over 31, 4.825 mV). The switching points are interpolated to about 0.01 mV.

The run is `signoff sim -j 2 crossings/crossings.toml epsilon_code_in_use --corner tt --at vdd=3.0,3.3,3.6`, on the extracted slice, 45 s for the three. Every operating point converged by gmin stepping.

| vdda (V) | Hold level (V) | Epsilon at 1.3 V (mV) | Epsilon at 1.5 V (mV) | Epsilon at 2.2 V (mV) | Dark change (LSB) |
|---|---|---|---|---|---|
| 3.0 | 1.229 | 12.30 | 10.09 | 4.87 | -0.84 |
| 3.3 | 1.525 | 16.36 | 13.81 | 7.42 | 0 |
| 3.6 | 1.819 | 20.76 | 17.90 | 10.46 | +0.91 |

Epsilon at the code in use moves by about a quarter for 0.3 V of vdda, so a supply that falls after calibration takes up to 0.84 LSB off the guard of three codes above the largest flagging code. At the fixed code the ratio of epsilon at 1.5 V over 2.2 V stays at or above 1.71 (3.6 V).

## Epsilon

The epsilon bench holds pixel 0's copy and unit outputs at the comparator's balance level and takes the switching point where the copy's current equals the unit's, against backgrounds of 1.3, 1.5 and 2.2 V at codes 3, 4, 16 and 31. It gives epsilon_adaptation as the least ratio of epsilon at 1.5 V over 2.2 V, and also prints V_DS of the epsilon transistor and the LSB at 1.3 V. The specification's limit on the ratio is 1.5, and the plan keeps the LSB between 4 and 6 mV. The runs are `signoff sim -j 2 crossings/crossings.toml epsilon --corner slow_cold,fast_hot_low,ss_bcs_passives,ff_wcs_passives,shifter_low_high,shifter_high_low`, on the extracted slice, 108 s for the six. Every operating point converged by gmin stepping, with no transient fallback.

| Corner | Ratio, least (code) | Epsilon at code 3, 1.5 V (mV) | LSB at 1.3 V (mV) | V_DS at 1.3 and 2.2 V (V) | Hold level (V) | Result |
|---|---|---|---|---|---|---|
| slow_cold | 2.165 (3) | 12.52 | 4.52 | 1.579, 1.068 | 1.093 | pass |
| fast_hot_low | 2.011 (3) | 9.94 | 3.04 | 1.715, 1.208 | 1.341 | pass; LSB below the plan |
| ss_bcs_passives | 1.907 (3) | 11.83 | 4.18 | 1.897, 1.390 | 1.356 | pass |
| ff_wcs_passives | 1.811 (3) | 16.12 | 5.57 | 1.894, 1.373 | 1.682 | pass |
| shifter_low_high | 1.711 (3) | 17.90 | 6.13 | 2.151, 1.631 | 1.819 | pass; LSB above the plan |
| shifter_high_low | 2.070 (3) | 10.09 | 3.62 | 1.647, 1.137 | 1.229 | pass; LSB below the plan |

Code 3 gives the least ratio at every crossing. The LSB follows vdda, because the epsilon transistor's gate is at vdda, so it leaves the plan's 4 to 6 mV at the low and high analog supply with the opposite process. No row of the specification bounds it, and calibration sets the code at the supply in use. The flip sweep of the bench before found no operating point for code 16 at 2.2 V at ss_bcs_passives. The held outputs measure that point (25.28 mV), and the note on the epsilon sweeps compares both methods there.
