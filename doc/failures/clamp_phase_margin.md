# Phase margin of the comparator's node clamp

The clamp bench opens the clamp loop at amp's connection to the follower gates and combines a voltage and a current injection there into the loop gain. Its first runs on the clamped comparator (schematic, `signoff sim signoff/bronze_spot.toml clamp --corner CORNER`) missed the 45 degree row at every corner.

| Corner | Worst margin | At net node current | Unity gain |
|---|---|---|---|
| tt | 30.3 deg | +20 nA | 11.1 MHz |
| slow_cold | 29.4 deg | -5 nA | 6.1 MHz |
| fast_hot | 31.6 deg | +5 nA | 4.3 MHz |

## Cause

The loop has two high-impedance poles, at amp and at the node. The node pole is the conducting follower's transconductance over the node's capacitance (15 fF of wire, the two mirror drains and the first stage's gate). A follower that carries 5 to 100 nA is in weak inversion, so the node pole falls to a few MHz, below the loop's crossover of about 5 to 20 MHz. Only the follower's own gate-source capacitance carried the node along with amp above that pole, which left about 30 degrees. From 0.5 to 2 uA the margin was 61 to 162 degrees.

A closed-loop run agreed. A 2 nA step into the node at +20 nA at tt, in a plain ngspice run of the bench's circuit, made amp overshoot its new level by 41 %, as a pair of poles with 30 degrees of margin does.

## Fix

A 2u by 2u MIM capacitor (cap_cmim, 6.3 fF) from amp to the node. Above the node pole the node follows amp through it, as through a larger gate-source capacitance, and the loop keeps one pole at its crossover. The same 2 nA step then overshot by 14 %.

| Attempt | Change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | none | 30.3 deg | 29.4 deg | 31.6 deg |
| 2 | ideal 50 fF from amp to ground | 33.4 deg | 31.8 deg | 32.1 deg |
| 3 | ideal 5 fF from amp to the node | 48.7 deg | 47.7 deg | 53.1 deg |
| 4 | ideal 10 fF from amp to the node | 53.5 deg | 53.6 deg | 59.1 deg |
| 5 | cap_cmim 2u by 2u from amp to the node | 50.2 deg | 52.3 deg | 55.0 deg |

Attempts 2 to 4 ran the bench's decks in plain ngspice with an ideal capacitor in the comparator's copy, and attempt 5 is the committed circuit in `signoff sim`. A capacitor from amp to ground leaves the node pole where it was. Plain runs at 1.3 V and 2.4 V backgrounds (attempt 1 at tt and fast_hot, attempt 5 at tt and slow_cold) gave margins within 0.5 degrees of those at 1.85 V.

## Cost

The node now also carries the capacitor's charge as amp swings, so a decision near the trip is slower. In plain ngspice runs of the bench's circuit, with pixel 0 stepped so that the net node current changed between -100 nA and +100 nA, the time from the step to obj crossing half the supply grew as below.

| Corner | obj rising, before | after | obj falling, before | after |
|---|---|---|---|---|
| tt | 74 ns | 120 ns | 77 ns | 128 ns |
| slow_cold | 70 ns | 115 ns | 132 ns | 217 ns |
| fast_hot | 77 ns | 122 ns | 63 ns | 93 ns |

The channel, delay, wake and calibration benches must be run again with this comparator. The delay bench's worst change was 250 ns at slow_cold before it, and a calibration trial one LSB from its trip (46 nA at slow_cold) must now also charge the capacitor within its 1.4 us.

The capacitor is now 1.4u by 1.4u (3.2 fF), on a node with a smaller first-stage gate, and the note on the decision delay gives that comparator's margins.
