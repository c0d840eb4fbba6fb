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
| slow_cold | 0.47 | 6.50 | pass |
| fast_hot_low | 0.37 | 11.09 | pass |
| ss_bcs_passives | 0.38 | 10.24 | pass |
| ff_wcs_passives | 0.46 | 7.19 | pass |
| shifter_low_high | 0.41 | 8.56 | pass |
| shifter_high_low | 0.42 | 8.45 | pass |

The reference current follows the rppd resistor of the beta multiplier, so it is highest with bcs passives and lowest with wcs ones. The blocks that it biases are sized for that range.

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

The slice bench steps the comparator node current of the extracted slice by +-1 uA and times obj and win to half of vdda. slice_decision_delay, the project's own row in signoff/slice.toml, takes the worse obj edge against 100 ns.

| Corner | obj rise (ns) | obj fall (ns) | win rise (ns) | win fall (ns) | Result |
|---|---|---|---|---|---|
| slow_cold | 55.3 | 53.8 | 90.2 | 158.7 | pass |
| fast_hot_low | 54.5 | 38.8 | 89.3 | 160.2 | pass |
| ss_bcs_passives | 59.0 | 42.5 | 101.8 | 160.9 | pass |
| ff_wcs_passives | 60.3 | 36.8 | 95.2 | 158.5 | pass |
| shifter_low_high | 64.1 | 36.2 | 105.1 | 161.8 | pass |
| shifter_high_low | 55.3 | 44.7 | 92.9 | 158.7 | pass |

## Not run yet

- The epsilon bench at the six crossings. Its operating points still need ngspice's transient fallback, and at slow_cold and fast_hot some sweep points find none, so the runs would not say more than the sign-off corners do now.
- Epsilon at the code in use against vdda from 3.0 to 3.6 V after a calibration at 3.3 V, at tt. Its deck is not written yet, so the last step of `make crossings` ends on an unknown bench. How far epsilon moves with vdda is therefore not known.
