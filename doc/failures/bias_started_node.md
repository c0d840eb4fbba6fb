# Start-up sense node without a DC level

The start-up of the bias generator senses the loop on the node started. An eighth of the reference current charges it through XMSENSE, XMCLEAR empties it in power-down, and the node holds its level on the gate of XMHOLD. With the loop running and pd low, nothing else was connected to it. Its level in an operating point was then set only by leakage, and ngspice had to solve for a node that had no DC path at all.

With KLU, the epsilon bench found no operating point at its sweep starts at any corner, and every trip was empty. At slow_cold the run reached signoff's 30-minute limit for one ngspice run (`signoff sim signoff/bronze_spot.toml epsilon --corner slow_cold`).

## Fix

A weak sink from started to vss gives the node a DC level. The injector then also runs again after a collapse of the loop with pd low and the supply up, where it used to wait for the next pd cycle or supply ramp.

The first sink was an NMOS of 0.3u/400u with its gate on pdb. It cured the operating points, but its 120 um2 of gate coupled the edges of pdb into started. At pd release started jumped to 2.4 V, and on the 1 us supply ramp it followed vdda to 2.8 V, so the injector stayed nearly off until the sink had discharged the node. settle_us grew from 0.42 to 1.12 us at tt and from 0.47 to 1.35 us at slow_cold (`signoff sim signoff/bronze_spot.toml startup --corner CORNER`). With the gate on vdda the release recovered (0.55 and 0.61 us), but the supply ramp did not (1.11 and 1.35 us).

The sink is now a PMOS of 0.3u/100u with its gate on vss, so its gate adds to the hold capacitance instead. With its well on vdda, the epsilon bench at slow_cold found its first operating point only by the transient fallback, and the next operating point fell back as well, where the run was stopped. Its well is therefore on started, which removes the body effect, so the sink pulls started lower while the loop is off. It sinks 0.27 uA at tt and slow_cold and 0.31 uA at fast_hot, from 0.21 uA against a sense copy of 1.39 uA at fast_hot_low to 0.41 uA against 0.83 uA with ss at 3.6 V and -40 C (operating point of the bias alone, schematic). The injector stays below 1 pA in every one of those cases.

## Runs

All on the schematic with the final sink, about 10 s a run.

| Run | Corner | settle_us | Reference current (uA) |
|---|---|---|---|
| `signoff sim signoff/bronze_spot.toml startup` | tt | 0.48 | 8.50 |
| same | slow_cold | 0.53 | 6.50 |
| same | fast_hot | 0.43 | 11.21 |
| `signoff sim crossings/crossings.toml startup` | slow_cold | 0.53 | 6.50 |
| same | fast_hot_low | 0.43 | 11.09 |
| same | ss_bcs_passives | 0.43 | 10.24 |
| same | ff_wcs_passives | 0.54 | 7.19 |
| same | shifter_low_high | 0.49 | 8.56 |
| same | shifter_high_low | 0.48 | 8.45 |

Without any sink the same bench gave 0.42 us at tt and 0.47 us at slow_cold.

The planted fault startup_device_tied_off still applies to the new bias.sp (at its new line) and still fails bias_startup. With the patch applied to a copy of the project, the startup bench gave settle_us 109 us at tt, slow_cold and fast_hot, with the reference current left below 0.1 uA, against the limit of 3 us.
