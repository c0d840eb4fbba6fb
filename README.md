# Bronze-Spot

Bronze-Spot is one row channel of a laser-spot and star-tracker image sensor, built as analog IP on IHP SG13G2. It takes the eight CDS outputs of a pixel row and zeroes every pixel that is not brighter than the row average plus an adaptive epsilon. A Donckers voltage-mode winner-take-all then picks the brightest pixel that is left, and no_object rises when no pixel passes. After each power-down the channel calibrates epsilon on a dark frame by a successive-approximation search. The analog part runs on the 3.3 V sg13_hv MOS devices, and the calibration logic on sg13g2_stdcell at 1.2 V.

```
 vin[k] --+--> vtoi[k] --+--> copy --> sum bank (8 NMOS units) <-- epsilon transistor <-- eps_dac <-- level_up <-- code
          |              +--> copy --> comparator node[k] <-- NMOS unit copy of the bank
          |                                   |
          |                                   +--> obj[k] --> gate_switch[k] --+
          +-------------------------------------------------> wta_cell[k] <----+--> win[k]   (common node vcom)
 obj[7:0] --> or8 --> any;   obj, win, any --> level_down --> logic --> winner[k], passed[k], no_object, cal_done, cal_fail
 bias (beta multiplier, start-up, pd) --> every block;   pd, code --> level_up --> analog
```

## Results

The slice (comparator, gating switch with its src keeper, and WTA cell) is drawn, and every bench that holds slices simulates it extracted from its layout with its capacitance, while every other block stays on the schematic with the kit's wire loads. The figures below come from one whole run of .ci/run on a clean clone of commit bbacb59 with an empty HOME (2026-12-25, `signoff run signoff/bronze_spot.toml` and `signoff run signoff/slice.toml`, both SIGNOFF PASS), worst over the corners and the mismatch samples, except the background-only row with mismatch, which comes from runs outside CI (see below the table). signoff's table calls them "met on the schematic" because the other blocks are schematics. "Extracted slice" is the source of every bench that holds slices. The whole .ci/run took 28.4 minutes and its benches 206.5 CPU minutes. A later whole run on commit 29f7cc8, with no change to circuits, benches or logic, gave the same figures (both SIGNOFF PASS) in 27.3 minutes and 197.2 CPU minutes, and one on 2c66dc0 in 29.3 minutes and 209.9 CPU minutes. An earlier whole run on commit 26327b9 took 31.0 minutes, over the 30-minute aim (see the CPU time note in doc/). The datasheet in doc/ gives the same results with their curves.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| rows decided correctly | at least 3 | 3 | every corner | extracted slice | met; the bench has no mismatch samples |
| tie_rows (two-pixel tie, spot over five pixels) | at least 2 | 2 | every corner | extracted slice | met; the bench has no mismatch samples |
| bright_spot (2.4 V spot on a dark row) | at least 1 | 1 | every corner | extracted slice | met; the bench has no mismatch samples |
| winner lead needed, with mismatch, between pixels that both pass the filter. With mismatch a pixel 60 mV above seven equal pixels can fail to pass, since epsilon at the calibrated code plus the filter's threshold error (one sigma 24 to 29 mV at 2.2 V in the model) can exceed its 52.5 mV lead over their average. | at most 60 mV | 46 mV | fast_hot sample 1 | extracted slice | met; 2 mV sweep steps |
| winner lead needed, stretch | at most 40 mV | 46 mV | fast_hot sample 1 | extracted slice | missed (stretch); 30 mV at best |
| epsilon ratio, 1.5 V over 2.2 V | at least 1.5 | 1.607 | fast_hot, code 2 | extracted slice | met; the bench has no mismatch samples; LSB at 1.3 V 4.53 to 5.08 mV |
| no_object on a dark frame, with mismatch | 1 | 1 | every sample | extracted slice | met |
| background-only row, with mismatch | no_object | a false object on a uniform row at 1.85, 2.2 and 2.4 V in every sample, and at 1.5 V in some | tt, slow_cold and fast_hot samples | transistors, runs outside CI | not met; in signoff/pending |
| objects passing at 1.5 V and at 2.2 V, with mismatch | 8, 8 | 8, 8 | every sample | extracted slice | met; at 2.2 V one or two background pixels passed beside the object too in 9 of the 15 runs (tt 3, slow_cold 4, fast_hot 2), which the row does not count |
| decision delay | at most 500 ns | 320 ns | slow_cold | extracted slice | met at code 2, the code in use without mismatch; the bench has no mismatch samples; worst change the high background to the 1.8 V background-only row; 280 ns at ss MOS, 3.0 V and 85 C, outside CI |
| wake to a calibrated decision | at most 20 us | 16.025 us | every corner | extracted slice | met |
| bias start-up | at most 3 us | 0.53 us | slow_cold | schematic | met; 0.54 us at the worst crossing |
| clamp phase margin | at least 45 deg | 49.17 deg | tt | schematic | met |
| supply current, mid-scale inputs | at most 500 uA | 274.8 uA | tt | extracted slice | met |
| power-down current | at most 2 uA | 1.641 uA | fast_hot | extracted slice | met |
| slice decision delay (own row of signoff/slice.toml) | at most 100 ns | 43.7 ns | fast_hot | extracted slice | met |
| logic testbench failures, unknowns after reset | 0, 0 | 0, 0 | RTL and gate views | RTL and gate netlist | met |
| model against transistors on the switching point | at most 10 mV | 0.061 mV | slow_cold | model and extracted slice | met; 38 points a corner, codes 2 and 16, 1.3 to 2.2 V |
| false objects on dark frames after calibration, model | at most 1e-3 (stretch) | 0 in 100,000 rows | every corner | model | met (stretch); input-referred noise 0.54 to 0.59 mV rms, an estimate from .noise |
| logic routing and slack, slow and fast | 0, at least 0 ns, at least 0 ns | 0, 0.368 ns, 0.123 ns | hold at both corners | routed logic | met (see the note on the logic's place and route) |

The background-only row gives no_object at every corner without mismatch, and the dark frame with mismatch. With mismatch the background-only row fails above the dark level: a uniform row at mid-scale or brighter gives a false object, and the uniform limit lies near the dark level. A pixel's threshold error grows with its signal current (one sigma of 24 to 29 mV at 2.2 V in the model, against 16 to 18 mV on the dark frame) while epsilon falls with the background. The row's figures come from runs after calibration with fixed-seed mismatch samples at tt, slow_cold and fast_hot, on the filter row and on the whole analog channel, and at slow_cold on the whole channel with its logic as kit cells. These runs are outside CI and their decks are not kept in the project; no CI bench runs a uniform row with mismatch. The dark frame gave no_object in every sample of them.

The crossings record in doc/ gives the runs outside the sign-off corners, among them epsilon at the code in use against vdda and the decision delay with slow MOS hot at the low supplies.

The first build's whole sign-off run (.ci/run on a clean clone on 2026-12-22, `signoff run signoff/bronze_spot.toml`, verdict SIGNOFF OPEN, all on the schematic, Sparse and d_cosim) gave these figures, worst over the corners and the mismatch samples:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| rows decided correctly, tt | at least 3 | 3 | tt | met |
| rows decided correctly, every corner | at least 3 | 3 | every corner | met |
| winner lead needed, with mismatch | at most 60 mV | 46 mV | fast_hot sample 4 | met |
| winner lead needed, stretch | at most 40 mV | 46 mV | fast_hot sample 4 | missed (stretch) |
| epsilon ratio, 1.5 V over 2.2 V | at least 1.5 | 1.93 at tt | tt | not measured at slow_cold and fast_hot |
| no_object on a dark frame, with mismatch | 1 | 1 | every sample | met |
| objects passing at 1.5 V, with mismatch | 8 | 8 | every sample | met |
| objects passing at 2.2 V, with mismatch | 8 | 8 | every sample | met |
| decision delay | at most 500 ns | 250 ns | slow_cold | met |
| wake to a calibrated decision | at most 20 us | 15.99 us | every corner | met |
| bias start-up | at most 3 us | 0.47 us | slow_cold | met (see below) |
| supply current, mid-scale inputs | at most 500 uA | 269.7 uA | tt | met |
| power-down current | at most 2 uA | 1.265 uA | fast_hot | met |
| logic testbench failures | 0 | 0 | RTL and gate views | met |
| logic outputs unknown after reset | 0 | 0 | RTL and gate views | met |
| model switching point, false-object rate | at most 10 mV, 1e-3 | | | model not built |
| logic routing and slack | 0, at least 0 ns | | | flow not built |

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their figures and reasons.

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command of these machines), ngspice 45, Yosys, Icarus Verilog, KLayout (the slice's drawing and DRC), Netgen (the slice's LVS), GNU make and Python 3 with pip, and for the logic's place and route OpenROAD, OpenSTA (`sta`) and the ORFS flow in $FLOW_HOME (default /opt/orfs/flow). `signoff` is the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make channel    # main job: the channel bench at tt, printing the three row decisions
make test       # the tests: Python measurement tests and the logic testbench
```

`make channel` installs the Python packages, synthesises the logic and runs `signoff sim signoff/bronze_spot.toml channel --corner tt --samples 0`. `signoff run signoff/bronze_spot.toml` runs every bench at every corner, and `signoff run signoff/slice.toml` checks the drawn slice (DRC, LVS, extraction, its own row and a planted layout fault). .ci/run does both after the tests. `make flow-bench` places and routes the logic and prints its three flow figures, as the sign-off's flow bench does. `make crossings` runs each block's shortest bench where process, supplies and temperature move apart (see the crossings record in doc/); it is not part of CI.

The datasheet in doc/ takes its plots and results table from one whole sign-off run. `make datasheet-plots RUN_OUT=build/signoff/bronze_spot RUN_NAME="CI run on COMMIT"` redraws the plots in doc/plots/, with RUN_NAME in each footnote, and prints the results table in markdown.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and channel.sp, the analog top with its filter row |
| rtl/ | the calibration logic in SystemVerilog |
| benches/ | ngspice decks, one a locked row's figure |
| bronze_spot/ | measurement code that turns a bench's record into figures, the model of the filter and the WTA, and the clamp and model benches, which write and run their own decks |
| flow/ | the logic's ORFS configuration, its SDC and the timing script of the routed block |
| scripts/ | synthesis, the logic's transistor-level and XSPICE netlists, the place-and-route run, the slice layout and its picture, and the datasheet's plots |
| crossings/ | the configuration of the crossing runs, outside CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the logic testbench, test cases and planted faults |
| doc/ | the datasheet and its plots, the model, the logic, its place and route and its path in the long benches, the slice layout, the design review table, the crossings, design failures and CPU times |
