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

The slice (comparator, gating switch and WTA cell) is now drawn, and every bench that holds slices simulates it extracted from its layout with its capacitance, while every other block stays on the schematic with the kit's wire loads. No whole sign-off run of this state has finished. One was started by .ci/run on a clean clone and stopped by hand after 21 minutes, because the wta and epsilon benches then spent most of their time on operating points (the epsilon bench no longer does, see its failure note) (see the CPU time note in doc/). The figures below come from single runs, each named in the Run column, where `sim BENCH CORNER` stands for `signoff sim signoff/bronze_spot.toml BENCH --corner CORNER --samples 0`. "Extracted slice" is the source of every bench that holds slices, as above.

| Row | Limit | Figure | Run | Source | Status |
|---|---|---|---|---|---|
| rows decided correctly | at least 3 | 3 at every corner | `sim channel tt`, `sim channel slow_cold`, `sim channel fast_hot` | extracted slice | met; the bench has no mismatch samples |
| tie_rows (two-pixel tie, spot over five pixels) | at least 2 | 2 at every corner | as above | extracted slice | met |
| bright_spot (2.4 V spot on a dark row) | at least 1 | 1 at every corner | as above | extracted slice | met |
| winner lead needed, with mismatch | at most 60 mV | 36.5 to 40.5 mV over the eight samples at tt | `signoff sim -j 2 signoff/bronze_spot.toml wta --corner tt`, with the WTA dummies held off (a drawing since taken back) and 0.5 mV steps | extracted slice | met at tt; the stretch limit of 40 mV missed in two samples; slow_cold and fast_hot not run |
| epsilon ratio, 1.5 V over 2.2 V | at least 1.5 | 1.743 at fast_hot (1.857 at tt, 2.323 at slow_cold), LSB 4.53 to 5.07 mV | `sim epsilon tt`, `sim epsilon slow_cold`, `sim epsilon fast_hot` | extracted slice | met at every corner |
| no_object on a dark frame, objects at 1.5 V and 2.2 V | 1, 8, 8 | 1, 8, 8 at tt and slow_cold | `sim calibration tt` (before cshunt); at slow_cold a copy of the calibration deck with the same settings | extracted slice | met without mismatch; the samples not run |
| decision delay | at most 500 ns | 220 ns at tt | `sim delay tt` (before cshunt) | extracted slice | met at tt; at slow_cold the run stops on "timestep too small" |
| wake to a calibrated decision | at most 20 us | 16.03 us at tt and slow_cold | `sim wake tt`, `sim wake slow_cold` | extracted slice | met at tt and slow_cold |
| bias start-up | at most 3 us | 0.54 us at ff_wcs_passives (0.53 us at slow_cold) | `sim startup` at tt, slow_cold and fast_hot, and `signoff sim crossings/crossings.toml startup --corner CORNER` at the six crossings | schematic | met |
| clamp phase margin | at least 45 deg | 50.15 deg at tt | `sim clamp` at tt, slow_cold (52.27) and fast_hot (54.99) | schematic | met |
| supply current, mid-scale inputs | at most 500 uA | 269.8 uA | `sim supply tt` | extracted slice | met |
| power-down current | at most 2 uA | 1.422 uA | `sim powerdown fast_hot` | extracted slice | met |
| slice decision delay (own row of signoff/slice.toml) | at most 100 ns | 63.6 ns at fast_hot | `signoff run signoff/slice.toml`, SIGNOFF PASS with DRC, LVS, extraction, the lock and the planted layout fault | extracted slice | met |
| logic testbench failures, unknowns after reset | 0, 0 | 0, 0 | `make test` | RTL and gate netlist | met |

The long benches now add 1 fF on every node (cshunt) against ngspice stopping on "timestep too small" at slow_cold, and the delay bench still stops there (see the design failure note on it). The crossings record in doc/ gives the runs outside the sign-off corners.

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

The project needs these tools on the PATH: `signoff` (the sign-off command of these machines), ngspice 45, Yosys, Icarus Verilog, KLayout (the slice's drawing and DRC), Netgen (the slice's LVS), GNU make and Python 3 with pip. `signoff` is the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make channel    # main job: the channel bench at tt, printing the three row decisions
make test       # the tests: Python measurement tests and the logic testbench
```

`make channel` installs the Python packages, synthesises the logic and runs `signoff sim signoff/bronze_spot.toml channel --corner tt --samples 0`. `signoff run signoff/bronze_spot.toml` runs every bench at every corner, and `signoff run signoff/slice.toml` checks the drawn slice (DRC, LVS, extraction, its own row and a planted layout fault). .ci/run does both after the tests. `make crossings` runs each block's shortest bench where process, supplies and temperature move apart (see the crossings record in doc/); it is not part of CI.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and channel.sp, the analog top |
| rtl/ | the calibration logic in SystemVerilog |
| benches/ | ngspice decks, one a locked row's figure |
| bronze_spot/ | measurement code that turns a bench's record into figures, and the clamp bench, which writes and runs its own decks |
| scripts/ | synthesis, the logic's transistor-level and XSPICE netlists, and the slice layout and its picture |
| crossings/ | the configuration of the crossing runs, outside CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the logic testbench, test cases and planted faults |
| doc/ | the logic and its path in the long benches, the slice layout, the design review table, the crossings, design failures and CPU times |
