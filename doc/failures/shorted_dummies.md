# WTA input dummies with every terminal on src

The first drawing of the slice gave each end dummy of the WTA input device its gate and both sides on src, so that it carried nothing, and LVS dropped it as a shorted device. signoff/slice.toml passed. In the wta bench on the extracted slice at tt, with KLU, the operating point of most sweeps failed gmin and source stepping with "singular matrix: check node in2" and was found only by ngspice's transient fallback (42 of the first 59 sweeps in `signoff sim signoff/bronze_spot.toml wta --corner tt --samples 0`, 1092 s for the run).

Each dummy now has its gate and its outer stripe on the vss rail below and its inner stripe shared with src, so it is an off device, and the schematic lists both (XMDUMMY1 and XMDUMMY2, 10 um by 1 um), so LVS compares them like any other device. signoff/slice.toml passes with the change (DRC, LVS, extraction, slice_decision_delay and the planted via fault).

This did not cure the operating points. The wta bench's mismatch samples at tt with the new dummies still started 10 to 31 of their sweeps from a transient operating point, so the cause lies elsewhere, and it is open (see the table of CPU time of the benches).
