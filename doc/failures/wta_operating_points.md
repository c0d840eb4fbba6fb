# WTA bench operating points with KLU

The wta bench used to solve a fresh operating point at the start of each of its 72 DC sweeps, and now runs them as one nested sweep (see the last section). On the extracted slice with KLU, most of these fail dynamic gmin, true gmin and source stepping, and are found only by ngspice's transient fallback. In `signoff sim signoff/bronze_spot.toml wta --corner tt --samples 0` (extracted slice, before any change) 56 of the 72 sweeps fell back and the run took 756 s. The figures were still right (lead needed 36 mV, worst case 1.85 V with two enabled cells).

## Cause

We ran the deck that signoff wrote with plain ngspice, changing one thing at a time. Every sweep's first Newton step from zero ends with KLU reporting a singular matrix, and it does so again when an operating point is repeated from a converged one, so starting a sweep from the last solution cannot help. Sparse converges by dynamic gmin stepping alone in the three cases we tried (1.85 V with eight cells enabled at positions 0 and 3, 1.36 V with three enabled at position 0), in about 1.5 s an operating point. Two parts of the netlist defeat KLU:

- The kit's MIM capacitor model puts 55 mOhm in series with the capacitor, and the comparator's clamp capacitor (XCfeedback, cap_cmim) is one. Replacing it in the extracted netlist by a plain 6 fF capacitor, or giving the series resistor 1 kOhm, let dynamic gmin stepping converge in every case with all eight cells enabled.
- In a disabled cell the gating switch is open, so src and the input diode node are held only by leakage. With three cells enabled at 1.36 V (position 0) the fallback remained even without the MIM resistor, and Sparse converged there by gmin stepping.

Solver options are no cure. `.option pivrel=1` (KLU's pivot threshold) cured the enabled cases at 1.36 V but not those with disabled cells, and at 1.85 V it broke the operating point of the transient check, which converged with the default pivrel. pivrel 0.5 and 0.1 failed where 1 passed. gminsteps=0, noopiter, spice3 gmin stepping with 100 steps and itl1=2000 each still fell back. gshunt of 1e-12 avoided the fallback only through slow source stepping, and 1e-9 moved vbn by 2 mV.

## Tried: one sweep for all cases

A version of the bench replaces the 32 switched resistors by B-source conductances driven from one swept source, so that one DC sweep runs every case and each point starts from the one before. Its post script splits the sweep by case nets. The first 400 points (four cases) ran in 9 s with one gmin-stepped operating point and gave the same 34 mV as the per-sweep bench. Over the whole sweep, though, KLU again reported singular matrices at some case changes. ngspice then solves a fresh operating point there, and where its transient fallback also fails the whole sweep stops (at 1.36 V between positions with two or three enabled cells, with 1, 10 and 60 blend points a case and itl2 up to 300). A loop that restarts the sweep at the failed point was started but not finished, so the bench keeps its 72 sweeps.

## Fix

The wta bench factors with Sparse (`.option sparse` in the deck, after the configuration's options). Its operating points are DC solutions of a small netlist, where Sparse costs little, and KLU did not hold its figures. With Sparse every one of the 72 sweeps and the transient check found its operating point by dynamic gmin stepping, and `signoff sim signoff/bronze_spot.toml wta --corner tt --samples 0` took 169 s on the extracted slice, with the same figures as before (lead needed 36 mV, worst case 1.85 V with two enabled cells at position 0, vcom 1.033 V). A restarting single sweep and a comparator capacitor without the kit's series resistor were not needed and were not pursued.

At slow_cold Sparse alone was not enough. Mismatch samples 1 to 3 started 48 or 49 of their 73 operating points from the transient fallback, each run took 24 to 27 minutes, and the post found that the lead did not rise along a sweep (`signoff sim signoff/bronze_spot.toml wta --corner slow_cold`, stopped after six samples). With `set ngdebug` a single operating point of sample 1 showed NaN on the bias generator's node vp, which came from the start-up's sense node having no DC path (see the note on that node). With the bias generator's sink in place and `rshunt=1e12` for the disabled cells' src nodes, samples 1 and 2 at slow_cold and at fast_hot found every operating point by gmin stepping (`signoff sim signoff/bronze_spot.toml wta --corner slow_cold --samples 2`, and the same at fast_hot).

## With the src keeper

The gating switch now parks src while it is open (see the note on the long benches' stop), so we tried KLU again without rshunt, with the sweep in 2 mV steps. `signoff sim signoff/bronze_spot.toml wta --corner tt` found every operating point by gmin stepping in all eight samples (lead needed 38 to 42 mV, about 170 s a run with seven runs sharing the machine), and so did the nominal runs at slow_cold and fast_hot (30 and 44 mV). At slow_cold with mismatch, though, three of the eight samples ended with a lead that did not rise along a sweep, which is how lost sweep points show. The bench therefore keeps Sparse and rshunt, and keeps the 2 mV steps, which halve the points of each sweep.

## Skipping the direct solve

Every sweep's first point failed ngspice's direct Newton solve (100 iterations) and then converged by dynamic gmin stepping, so the deck sets `noopiter`. On eight sweeps of the deck at tt (1.36 V, two enabled cells) that took the run from 4,496 to 3,688 Newton iterations, with the same sweep values to the last printed digit. `signoff sim signoff/bronze_spot.toml wta --corner slow_cold` then gave the same lead needed in all eight samples as the whole run before it (30 to 34 mV), with no transient fallback. Other gmin settings did not help: gminfactor 3, 30 and 100 took as many or more iterations, spice3 gmin stepping (gminsteps 3 and 6) failed and fell back to the transient, and a larger itl2 only added failed iterations before the gmin stepping.

## One nested sweep

Even with Sparse, a run cost about four minutes with eight runs sharing the machine, and most of it went into the operating points. ngspice 45 sets the circuit up again for every analysis (CKTdoJob calls CKTunsetup and CKTsetup), which frees the last solution. Each `dc` therefore started from zero, its first Newton solve failed, and gmin stepping followed. The deck that signoff wrote at tt, sample 1, took 54,480 Newton iterations with 74 gmin steppings (`ngspice -b run.sp` with `rusage totiter` added, 213 s of CPU time). Within one analysis the solution is kept. A nested DC sweep starts each inner sweep with a Newton solve from the last point, and MODEINITJCT only sets the limiting-init flag of the OSDI devices.

The bench therefore runs every case in one sweep, `dc vphase 0 41 1 vcase 0 71 1`. B sources set the level, the leading pixel and the enabled cells from vcase, and the runner-up lead from vphase, through the same 10 kOhm and 1 MOhm as before. We measured the restarts on copies of that deck, one change at a time:

- A lead made by a pwl of vphase failed at every restart. Newton's first step extrapolates a B source along its slope at the old vphase, which gave 0.88 V for a return slope of 20 mV a step. The lead and the case therefore act through comparisons, min and max, which have no slope at the point where a case ends.
- At a tie, a change of level (0.5 V) or of the leading pixel converged by Newton alone.
- A step from 80 mV back to a tie failed in some tt cases and in most at slow_cold, and so did a return in two steps (80, 40, 0 mV). The sweeps therefore alternate, rising at the first and last level of a position and falling at the middle one.
- A change of the enabled cells flips comparators, and failed every time, whether it enabled or disabled them. The comparator passes a fold, so a blend of the enables over four sweep steps failed as well.

The cases run with eight, three and then two enabled cells, position 0 to 7 within each, and the level running up at even positions and down at odd ones. Within a position a case starts at the lead where the one before ended, with the same leading cell. The 16 changes of enabled cells fall back to gmin stepping, and so do a few position changes and single sweep points, 18 to 29 gmin steppings a run against 73 to 76 before. Each case is written with its lead rising, so the post script reads every sweep as before. It now also refuses a sweep that does not start at a tie, and a file whose winner line is not at the level of its name.

We recorded every per-case lead needed of the 72 separate sweeps at tt, slow_cold and fast_hot with all eight samples (`signoff sim signoff/bronze_spot.toml wta --corner tt -j 2`, and the same for the other corners), and then ran the one-sweep bench the same way. All 1,728 leads were the same, and so were the figures of every run (lead needed 30 to 48 mV, worst 48 mV at fast_hot sample 1, with its level, position and enabled cells, and transient_one_hot). The 24 runs took 39 CPU minutes against 80 before, with four to six runs sharing the machine in both cases. A run took 92 to 110 s at tt, 97 to 143 s at slow_cold and 72 to 78 s at fast_hot, against about 220 to 270 s at tt before. Single runs of the written deck on one core, with the machine shared:

| Run | Newton iterations | gmin steppings | CPU time (s) |
|---|---|---|---|
| 72 separate sweeps, tt sample 1 | 54,480 | 74 | 213 |
| one sweep, tt sample 1 | 28,820 | 20 | 106 |
| one sweep, slow_cold sample 1 | 29,359 | 24 | 104 |
| one sweep, fast_hot sample 1 | 24,448 | 20 | 98 |

The transient check now drives the pixels from B sources. Its supply current at 500 ns, taken while it still rises by several uA a ns, moved in the fourth digit in 8 of the 24 runs (138 to 137.9 uA at tt, sample 1). Its one-hot outcome did not change.

Most of a run is now the sweep points, at about 6.5 Newton iterations for each 2 mV step and about 9 near the tie. reltol 1e-3, abstol 1e-10 and vntol 1e-4 did not change that count, so the bench keeps the configuration's tolerances.
