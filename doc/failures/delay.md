# Slow release of the comparator node on the background-only row

The first run of the delay bench (schematic, `signoff sim signoff/bronze_spot.toml delay --corner tt --samples 0`, calibrated code 3) gave 50 ns from background only to low background and 90 ns from low to high background, but 840 ns from high background to background only, against the 500 ns limit.

In the high-background row pixels 2 (2.35 V) and 7 (2.10 V) pass, and their comparator nodes rest near 3.1 V. After the step to background only both must fall to the first inverter's trip near 1.5 V. A rerun of the same deck that also saved the nodes showed node2 falling at about 2.5 V/us and node7 at about 2 V/us. That is the net current of the new row (pixel input minus I_avg + I_eps/8) into roughly 40 fF. In the background-only row every pixel sits 2 mV from the average, so that current is only epsilon at a 1.8 V background less or plus 2 mV, some 80 to 120 nA at 10 uA/V. The 1.6 V swing then takes 0.67 us for pixel 2 and 0.84 us for pixel 7. Meanwhile pixel 7 still passes, so winner 7 is shown for about 0.7 us before no_object rises.

The delay therefore followed epsilon over the node's swing, and it would have been longer at slow_cold, where one LSB is 46 nA. The same slow release left a flagging pixel's object showing for 40 to 70 ns after cal_done on the calibration bench with mismatch. The bench was right, and the fix belonged to the comparator node.

## Fix: a clamp on the comparator node

The sizes and trip levels in this section are those of the first clamp. The release at a bright background, at the end of this note, changed the first stage, the feedback capacitor and the second stage's load.

We clamped the node's swing near the trip, so that a release moves the node by tens to a few hundred millivolts instead of 1.6 V. The first inverter gave way to a first stage and two source followers:
- The first stage is a PMOS common-source stage with a PMOS diode in its source and a 1 uA bias unit as its load. Its trip is two gate-source drops below vdda, about 1.5 V at tt, where both mirror outputs on the node stay saturated.
- An NMOS follower from vdda and a PMOS follower to ground have their gates on the first stage's output (amp) and their sources on the node. Once the net current has a sign, one of them carries it, and the node stops close to the trip while amp swings by about 2 V.
- Near a tie both followers are off, so the switching point is still set by the two mirror currents alone.
- A second stage, a copy of the first with a weak NMOS pull-down, squares amp up, and two inverters give obj and objb as before.

In power-down a local inverter on pd drives PMOS switches that hold the node, amp and both diode nodes at vdda, so every stage and both followers carry nothing and obj is low. The pull-down that held the node at ground in power-down was removed, since with amp high it would draw current through the NMOS follower.

The comparator gained the bias line, and its ports are now `node obj objb vbn pd vdda vss`. The slice's ports are unchanged. The comparator draws 1 uA in its first stage and about 0.15 uA in a bleed that keeps the first diode biased, and the followers pass the net node current (I_eps/8 with equal inputs) from vdda to ground. With all eight inputs at 1.85 V and code 3, a plain ngspice run of the analog channel without the logic drew 269.5 uA from vdda, against 258.8 uA without the clamp (schematic, tt). The clamp therefore adds about 11 uA to the supply current.

## Attempts

| Attempt | Change | Delay bench, worst change (schematic) |
|---|---|---|
| 1 | no clamp, rail-to-rail node | 840 ns at tt |
| 2 | clamp with followers, nodes left floating in power-down | 160 ns at tt, 180 ns at fast_hot, 240 ns at slow_cold |
| 3 | clamp, every node held in power-down, bleed in the first diode | 160 ns at tt, 180 ns at fast_hot, 250 ns at slow_cold |

Attempt 2 met the row, but it found no operating point at slow_cold and ran slowly there. The note on floating nodes in the first clamped comparator has the cause and the fix that became attempt 3.

## Results

Every figure below is from the schematic with the circuit of attempt 3. The commands were `signoff sim signoff/bronze_spot.toml BENCH --corner CORNER`, with `--samples 0` where the table says so.

| Run | Without clamp | With clamp |
|---|---|---|
| delay, tt, `--samples 0`, worst change | 840 ns | 160 ns |
| delay, tt, background only after high background | 840 ns | 110 ns |
| delay, fast_hot, `--samples 0`, worst change | not run | 180 ns |
| delay, slow_cold, `--samples 0`, worst change | not run | 250 ns |
| channel, tt, `--samples 0`, rows_correct | 3 | 3 |
| epsilon, tt, ratio at code 4 | 1.927 | 1.927 |
| epsilon, tt, LSB at 1.3 V | 4.82 mV | 4.82 mV |
| calibration, tt, `--samples 0`, dark_no_object, objects_1p5, objects_2p2 | 1, 8, 8 | 1, 8, 8 |
| calibration, tt, five mismatch samples, dark_no_object | 0 in 2 of 5 | 1 in 5 of 5 |
| calibration, tt, five mismatch samples, objects_1p5 and objects_2p2 | 8 and 8 | 8 and 8 |

The delay bench now times six changes: background only to low background, low to high background, high to low background, the low-background winner (pixel 4) becoming the runner-up 60 mV behind pixel 3, that row to high background, and high background to background only. The delay figures without the clamp come from the bench's earlier three changes. At tt every epsilon figure at codes 4, 16 and 31 is the same as without the clamp. The calibration bench with mismatch used codes 7, 6, 7, 5 and 5 in its five samples.

The clamp costs simulation time. The epsilon bench took 3.4 CPU minutes at tt against 1.4 without the clamp, because 5 of its 17 operating points fail gmin and source stepping and fall back to a transient operating point. The delay bench took 5.5 CPU minutes at tt, 5.6 at fast_hot and 13.1 at slow_cold for 23 us of record, and a calibration sample about 8.5 at tt. At slow_cold most of the time goes into matrix factorisation, which a plain run of the analog channel alone also shows (about 2.2 times the factorisation time without the clamp).

## Release at a bright background

The bench's one background-only row came at 1.8 V, after the high-background row, where epsilon is larger. The bench now also changes from an object 150 mV above a 2.2 V background (pixel 6 at 2.35 V) to that background alone. With the clamp above, that change took 520 ns at slow_cold on the extracted slice with the calibrated code 3 (`signoff sim signoff/bronze_spot.toml delay --corner slow_cold --samples 0`), and 560 ns at ss MOS, 3.0 V and 85 C with wcs passives (`signoff sim crossings/crossings.toml delay --corner ss_hot_low`), against the 500 ns limit. benches/release.sp holds code 2, the least code that a calibration can leave, and times the same release without the logic. It gave 640 ns at slow_cold, 700 ns at ss_hot_low and 290 ns at tt (`signoff sim crossings/crossings.toml release --corner CORNER`).

### Cause

In a uniform row the net current at every node is I_eps/8, some 30 to 45 nA at codes 2 and 3 at a 2.2 V background with slow MOS at 3.0 V. Two charges had to move with it:
- At slow_cold the trip was 1.09 V, and the PMOS follower needed amp at ground and the node at 1.35 V to sink the passing pixel's 1.3 uA. The node then had to come back 0.26 V by itself, which took about 220 ns.
- amp had to rise from ground to the second stage's trip near 1.3 V, and every volt of it charged the feedback capacitor (6.3 fF, and 2.1 fF of drawn wiring beside it) from the node. That took about 300 ns.

### Fix

- The first stage's diode is 8u/0.5u in two fingers instead of 4u/1u, and its input PMOS 0.5u/1u instead of 1u/2u. The trip rises by about 0.15 V, to 1.23 V at slow_cold, 1.69 V at tt and 2.13 V at fast_hot (the node at zero net current in the clamp bench's sweep), so the node of a passing pixel rests closer to it. In a DC sweep of the node voltage on the filter row at code 2 (a temporary deck, not kept), both mirror outputs held their current within 0.1 % from 0.85 to 2.25 V at tt, slow_cold, fast_hot and ss_hot_low, with every input at 1.3 V or at 2.4 V.
- The feedback capacitor is 1.4u by 1.4u (3.2 fF). The clamp's margin follows the ratio of that capacitor to the node's own capacitance, and the small input gate lightened the node.
- The second stage's load is a bias NMOS of about 2 uA on vbn instead of a weak NMOS on amp. Its trip sits two PMOS drops below vdda, like the node's, in the middle of amp's swing, so amp crosses about 1 V at slow_cold before obj falls. The stage draws only while its pixel passes. An NMOS on pd holds sq low in power-down, since the load is then off.

Each attempt below is a plain ngspice run of the release with code 2 and the comparator's schematic (Sparse, from an operating point), and the clamp bench at the three corners.

| Attempt | Change | Release at slow_cold | Least clamp margin |
|---|---|---|---|
| 0 | none | 536 ns | 50.15 deg (tt) |
| 1 | feedback capacitor 1.4u by 1.4u | 403 ns | 43.3 deg (slow_cold) |
| 2 | and the input PMOS 0.5u/1u, the second stage on a 2 uA bias load | 294 ns | 49.4 deg (tt) |
| 3 | and the diode 8u/0.5u | 225 ns | 49.2 deg (tt) |
| 4 | attempt 3 with an NMOS of 2u/1u on amp as the load | 226 ns | 48.0 deg (fast_hot) |

Attempt 3 is the one drawn. In attempt 4 the load's trip fell below amp's level at fast_hot, so obj stayed low for a passing pixel in the clamp bench's sweep, and it was dropped. In the clamp bench's sweep obj changes where the net node current changes sign, at every corner, as before.

### Results

On the extracted slice:

| Run | Before | After |
|---|---|---|
| delay, slow_cold, code 3, worst change | 520 ns | 260 ns |
| delay, ss_hot_low, code 3, worst change | 570 ns | 230 ns |
| release, code 2, slow_cold | 640 ns | 300 ns |
| release, code 2, ss_hot_low | 700 ns | 260 ns |
| release, code 2, tt | 290 ns | 170 ns |
| clamp bench, least margin (schematic) | 50.15 deg | 49.17 deg |
| slice_decision_delay, worse obj edge | 63.6 ns | 43.7 ns |
| powerdown, fast_hot | 1.456 uA | 1.457 uA |

Neither the delay bench nor the release deck has mismatch samples. With mismatch each pixel's net current in a uniform row is I_eps/8 plus its threshold error, which at a 2.2 V background has a larger sigma than epsilon itself, so some pixel releases more slowly or not at all. That case, a uniform bright background with mismatch, was not run here.
