# WTA input dummies with every terminal on src

The slice's drawing gives each end dummy of the WTA input device its gate and both sides on src, so that it carries nothing, and LVS drops it as a shorted device. signoff/slice.toml passes. In the wta bench on the extracted slice at tt, with KLU, the operating point of most sweeps fails gmin and source stepping with "singular matrix: check node in2" and is found only by ngspice's transient fallback (42 of the first 59 sweeps in `signoff sim signoff/bronze_spot.toml wta --corner tt --samples 0`, 1092 s for the run).

We tried holding each dummy off instead, with its gate and its outer stripe on the vss rail below and its inner stripe shared with src, and with both dummies in the schematic (10 um by 1 um, drain on src, the rest on vss), so that LVS compares them. signoff/slice.toml passed with that change too. It did not cure the operating points: the wta bench's eight mismatch samples at tt still started 10 to 65 of their 72 sweeps from a transient operating point, although every figure passed (lead needed 36.5 to 40.5 mV, `signoff sim -j 2 signoff/bronze_spot.toml wta --corner tt`, 3714 s for the eight). It also made the wake bench stop on "timestep too small" at slow_cold at 1.02 us, just after pd falls, with 1 fF and with 2 fF of cshunt, and the calibration bench with 2 fF, while the same wake bench on the drawing with shorted dummies ran through. The delay bench stops the same way at slow_cold with either drawing, though, so the solver's margin there is thin in both (see the note on the calibration and channel stopping on "timestep too small"). The change was taken back because it cured nothing.

Plain ngspice runs on the wta deck that signoff wrote, changed one thing at a time, point to the cause. The first Newton step from zero ends in NaN voltages, on the schematic as well, and KLU then names an unrelated node (in2) as singular, while Sparse fails the same way without a warning. The fallbacks come from vbn. In the extracted slice every finger of the tail and of the two sinks is a device of its own, so vbn drives ten gates a slice instead of five, and during gmin stepping their load sags vbn to about 0.55 V instead of 0.79 V. The idle cells' win and share comparisons then swing high and flip back within a narrow range of gmin, where Newton fails. Merging the tail and sink fingers in the extracted netlist, or an ideal source on vbn, gave no fallbacks. Splitting the same devices in the schematic gave 55 of 72, while Sparse gave 15 and a run without mismatch 16. The sink row is interleaved for matching, so extraction cannot merge those devices, and pull-downs on the idle cells' comparison nodes did not remove the fallbacks (7 and 9 of 72). A nodeset of vbn at 0.8 V in the bench did not help either (the first three sweeps all fell back). The fix is still open, and it is likely to lie in the bench's start or in the solver's stepping.
