# Long benches stopping on "timestep too small"

With KLU at reltol 1e-3 and cshunt 1 fF, the long benches that run the XSPICE logic stopped on "Timestep too small" with no node named ("cause unrecorded"). In the sign-off run of the extracted slice, 14 of the 15 calibration runs stopped this way or found no operating point, and the delay bench stopped at slow_cold at 1.035 us, so decision_delay was not measured there.

## Cause

Every stop we looked at came while a comparator was flipping: slice 4 at 20.32 us in tt sample 1 (its object row), slice 0 at 10.66 us in tt sample 2 (a search step), and all eight comparators at once at 1.035 us in the delay bench at slow_cold, just after pd falls. The runs were repeated with plain ngspice on the decks that signoff wrote, and each stopped at the same time again.

With `set ngdebug` the delay deck reports "non-convergence, node xdrv_pd.net1 is nan" from the failing step on, and a failed operating point of a calibration sample printed -nan on every node. So once one Newton step goes wrong, the solution holds NaN. ngspice then cuts the step by eight and starts again from the last iterate, not from the last accepted point. The kit's MOS models are compiled Verilog-A, which load at that iterate, and KLU refactors with the pivot order of its last full factorization, which it renews only on an exactly zero pivot. The NaN therefore never leaves, and the step is cut to its minimum (6.25e-20 s with a 50 ns maximum step).

One thing that starts it is a node with no DC path. In a WTA cell whose gating switch is open, src was held only by the open switch's leakage, and every object row and search step opens and closes switches. The calibration deck that signoff wrote at tt (extracted slice, no mismatch) was run with plain ngspice, changing one thing at a time:

| Change, against chgtol 1e-15 | Result |
|---|---|
| default chgtol | stops at 0.77 us, timestep too small |
| default chgtol, rshunt 1e12 | runs the whole 29.25 us, 12,487 time points against 20,853, 434 s against 683 s |
| default chgtol, the keeper below added to the extracted netlist | runs the whole 29.25 us, 12,256 time points, 410 s |

Both runs gave the same code and the same passed edges as the run with chgtol 1e-15, within 1 ns.

The keeper is not the whole cause. With it drawn and the default chgtol, `signoff sim signoff/bronze_spot.toml calibration --corner slow_cold` stopped in mismatch samples 1, 3 and 4, at 10.60, 8.20 and 8.14 us, each some 140 ns after a search step's clock edge, where the comparators flip. On sample 4 rshunt 1e12 stopped at the same time, so no further node without a DC path is involved there, while chgtol 1e-15 and a 20 ns maximum step each ran on to 10 us. With a 20 ns maximum step samples 1, 3 and 4 all ran past their stops to 11 us, at 3,949 to 4,300 time points, but the whole run of sample 4 then stopped at 13.84 us (see the fix). An earlier try of rshunt (below) still stopped, but at that time the bias generator's sense node had no DC path either (see the note on that node).

## What was tried

Each change was run on the failing decks (delay at slow_cold to 1.1 us, tt samples 1 and 2 past their stops).

| Change | Result |
|---|---|
| itl4 = 100, gmin 1e-10 | stops at the same time |
| gshunt 1e-12, rshunt 1e12 | tt sample 1 stops at 10.66 us instead |
| the clamp capacitor (cap_cmim, 55 mOhm in series) as a plain 6.3 fF capacitor | tt sample 2 stops at 10.62 us |
| cshunt 2 fF | tt samples 1 and 2 run through, delay at slow_cold stops at 22.36 us |
| maximum step 20 ns | tt samples 1 and 2 run through |
| chgtol 1e-15 | tt samples 1, 2 and 5 and the delay deck run through, with about 40 % more time points; tt samples 3 and 4 then found no operating point, even by the transient fallback |

## Fix

The gating switch parks src while it is open. XMPARK, gated by enb, joins src to a 0.15 uA sink on vbn (XMPARKSINK), which is off while the switch is closed and in power-down, so the summed tail of the enabled cells does not change. Both devices are drawn in the slice.

The keeper does not remove the stops in the mismatch samples, so the long benches keep chgtol 1e-15 and the 50 ns maximum step of the fix below. With the default chgtol, a 20 ns maximum step still stopped slow_cold sample 4 at 13.84 us in `signoff sim signoff/bronze_spot.toml calibration --corner slow_cold`, and trapezoidal integration stopped samples 1, 3 and 4 before 11 us. Our reading is that KLU's refactorization keeps the pivots of its last full factorization, which ngspice renews only at the start of an analysis or after a singular matrix, so a flip that changes the matrix enough can make them unstable. No option of ngspice changes that.

The long benches start from zero with uic while the supplies ramp in 100 ns with pd high, as the chip powers up, instead of solving an operating point in power-down. The post scripts read the release as the first fall of pd after it has been high.

In the whole .ci/run on a clean clone with the keeper drawn and these settings, all 15 calibration runs and the three runs each of channel, delay and wake went through, with every row met (712 to 920 s a calibration run, eight runs at a time).

### Earlier fix

The four long benches (channel, calibration, delay, wake) set chgtol 1e-15, so the comparators' flips take short steps, and start from zero with uic while the supplies ramp in 100 ns with pd high, as the chip powers up, instead of solving an operating point in power-down. The post scripts read the release as the first fall of pd after it has been high.

With both, every run we made went through: calibration at tt with its five samples (577 to 641 s a run, three at a time, 24,300 to 25,800 time points, every row met), and the delay bench at tt, slow_cold and fast_hot (winner_ns 220, 470 and 130, 343 to 363 s a run). In the whole .ci/run on a clean clone that followed, all 15 calibration runs, the three runs each of channel, delay and wake, and every other bench went through, none from ngspice's transient fallback (733 to 889 s a calibration run, eight runs at a time). That whole run cost 370 CPU minutes, and the calibration bench 200 of them.

### A clock without analog edges

With the logic bridged at its ports, we tried the bench clock as an XSPICE oscillator (d_osc at 2 MHz) on the logic's digital clock net, so that its edges would set no breakpoints in the analog solution. On the calibration deck at tt the run stopped on 'timestep too small' at 2.00074 us, at the first search step, where the comparators flip. Each analog clock edge starts the comparators' flips from a short time step, and without it the flip began inside a long step. The benches keep the clock as a voltage source through 1 kOhm.

### Truncation-error tolerance

With an XSPICE device in the deck, ngspice sets trtol to 1 whatever .option says (the log line "Reducing trtol to 1 for xspice 'A' devices"), and only the control variable xtrtol sets another value. Every long bench has therefore run at trtol 1. We looked for a looser tolerance of the calibration bench, since it costs more than any other bench.

Its time points go mostly to the object rows. On the deck that signoff wrote at tt, with the plain model sections in place of the mismatch ones, 3,552 of the 12,714 accepted points fall before 17.25 us (466 in the supply ramp, 539 from the release of pd to 1 us, 160 to 230 in the half microsecond after each search step and about 20 at each idle clock edge), and 9,162 in the 16 object rows. A row costs about 570, in bursts of 50 to 240 points at the edges of obj, win and share out of their level shifters and of the passed outputs. The 15 mismatch samples take 15,100 to 16,800 points and 66,000 to 77,000 Newton iterations, with 5,600 to 7,000 of the points before the rows. Without the 5 fF loads on the logic outputs, which sit on ideal dac_bridge sources, a run to 19.5 us took 2 % fewer Newton iterations.

Every looser setting that we ran on more than one sample stopped at least one of them on 'timestep too small'. The runs used plain ngspice on copies of the decks that `signoff sim signoff/bronze_spot.toml calibration --corner tt,slow_cold,fast_hot -j 1` wrote (extracted slice), with the bench's other settings (gear unless stated, reltol 1e-3, chgtol 1e-15, cshunt 1 fF, KLU). A change of xtrtol during the run stops the transient with `stop when`, sets the variable and resumes it.

| Setting | Runs | Result |
|---|---|---|
| xtrtol 7 | tt without mismatch | stops at 0.63 us, just after pd falls |
| xtrtol 3 | tt sample 1, slow_cold sample 1 | tt stops at 0.90 us, slow_cold runs through |
| xtrtol 2 to 1.5 us, then 3 | tt sample 1, slow_cold samples 1 to 4, fast_hot sample 1 | slow_cold samples 1, 2 and 4 stop at 10.60, 10.93 and 13.84 us, in the search |
| xtrtol 1 to 17.2 us, then 3 for the rows | slow_cold samples 1 to 5 | sample 3 stops at 26.59 us, in a row at 2.2 V; the others keep every figure with 16 % fewer Newton iterations |
| xtrtol 1 to 17.2 us, then 2 for the rows | slow_cold sample 3 | runs through with 11 % fewer Newton iterations |
| xtrtol 2 | tt sample 1 | runs through with 16 % fewer Newton iterations |
| trapezoidal integration | tt sample 1 | stops at 11.16 us |
| trapezoidal integration, xtrtol 2 | tt sample 1 | stops at 10.70 us |

Samples 1 and 4 at slow_cold stopped at the same times as with the default chgtol above, so the search at slow_cold has little margin whatever the setting. The bench keeps trtol 1. Where a looser setting ran through, every figure was the same, the code and cal_done edges moved by 0.3 ns at most and the passed edges by up to 3 ns.
