# Calibration logic

The calibration logic sets the epsilon trim code after every power-down and qualifies the channel's outputs. It is written in SystemVerilog in rtl/, one module a file, with `channel_logic` on top. Yosys synthesises it to sg13g2_stdcell, and ngspice simulates it as the synthesised netlist in Icarus, as ngspice's own digital primitives, or as kit cells at transistor level.

## Modules

| Module | File | Function |
|---|---|---|
| channel_logic | rtl/channel_logic.sv | top, wires the modules below and the clock gate |
| pd_synchroniser | rtl/pd_synchroniser.sv | releases the logic two clock edges after pd falls |
| object_synchroniser | rtl/object_synchroniser.sv | two-flop synchroniser of object_any |
| calibration_search | rtl/calibration_search.sv | 5-bit search, code in use, cal_done and cal_fail |
| output_qualification | rtl/output_qualification.sv | gates winner, passed and no_object with cal_done |

The clock gate is the kit's sg13g2_lgcp_1, instantiated as `clock_gate` in channel_logic itself. We keep it out of a wrapper so that it has the same instance name in the RTL and in the flat netlist, where the testbench counts its edges.

## Operation

Only the two flops of the pd synchroniser see the free-running clock. They release the rest of the logic on the second clock edge after pd falls. The rest runs from the gated clock, which is enabled from then until cal_done, so the clock net is quiet in power-down and once the code is in use. The other flops' clear is released while their clock is stopped, so only the pd synchroniser sees pd fall close to a clock edge.

The search is a 5-bit successive approximation on the dark frame for the smallest code that holds no_object (c_h). Its register counts the trial codes that flag: register value r places trial code r - 1 on code[4:0] for r up to 29, and code 31 for r of 30 and 31. When a trial flags an object, its bit is kept, so the register ends on c_h, or on 29 when c_h is 29, 30 or 31. Codes 29 and 30 are never tried, since a c_h of 29, 30 or 31 gives code 31 in use either way; five trials then tell apart all the outcomes that differ: c_h from 0 to 28, 29 to 31, and no holding code. The first trial (register 16, code 15) is applied on the first gated edge, while the bias still starts, and is read 3.5 us or more after pd falls.

Each bit takes 5 clock cycles. A trial is applied on one decision edge, the first flop of the object_any synchroniser samples three edges later, and the decision follows two edges after that. The comparators therefore get 1.5 us less the level_up delay, about 1.4 us, to settle on a trial. With 4 cycles a bit the same plain two-flop synchroniser would leave about 0.9 us. At slow_cold one LSB needs about 650 ns to move the comparator node to its trip point (an estimate of 46 nA into 20 fF), and level_up adds up to 100 ns, so 4 cycles would leave little margin. A trial that has not settled reads "holds", which errs on the unsafe side. Reading the first trial during the wake wait keeps the whole calibration at 32 cycles.

The code in use is c_h + 2, held at 31. When no trial flags, code 0 holds and the code in use is 2. When code 31 still flags (register 30 or 31), the code in use is 31 and cal_fail is set together with cal_done. cal_done rises two cycles after the code in use is applied, to give the level shifters and the comparators time on the final code.

| Clock edge after pd falls | Action |
|---|---|
| 1, 2 | pd synchroniser, then the gated clock is enabled |
| 3 | first trial (register 16, code 15) |
| 10, 15, 20, 25 | bits 4 to 1 decided, next trial applied |
| 30 | bit 0 decided, code in use applied |
| 32 | cal_done (and cal_fail), then the gated clock stops |

At 2 MHz cal_done comes 15.5 to 16 us after pd falls. A new calibration needs a pd cycle.

After cal_done the decisions pass straight through the gates, with no clock in the path.

| Output | Function |
|---|---|
| passed[k] | obj[k] and cal_done |
| winner[k] | win[k] and obj[k] and cal_done |
| no_object | not (object_any and cal_done) |

## Power-up and power-down

The channel has no power-on reset. pd must therefore be high while the supplies rise and until both are valid. pd clears every flop asynchronously, whatever state the supply ramp left, and from pd rising the outputs show no decision: winner and passed low, no_object high, cal_done, cal_fail and the code low.

Because the clear needs no clock edge, the outputs are also held when pd rises with the clock stopped. A pd pulse shorter than a clock period still clears the logic, and a new calibration runs after it. When pd falls with the clock stopped, the logic waits, and the calibration starts two edges after the clock restarts.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 2 MHz clock, may run or stop in power-down |
| pd | in | power-down, high = off, asynchronous. It must be high while the supplies rise and until both are valid. |
| object_any | in | OR of the comparators, through level_down |
| obj[7:0], win[7:0] | in | comparator and WTA outputs, through level_down |
| winner[7:0], passed[7:0], no_object | out | qualified decisions |
| cal_done | out | calibration finished |
| cal_fail | out | no code held no_object |
| code[4:0] | out | trial code during the search, then the code in use, to level_up and eps_dac |

Every port bit has a kit buffer (sg13g2_buf_1) in the netlist, so that the 20 ns edges of the level shifters and of the bench clock reach no flop or clock gate directly.

## Views

| View | File | Made by | Used by |
|---|---|---|---|
| RTL | rtl/*.sv | | testbench |
| gate netlist | build/logic/channel_logic.v | scripts/synth_logic.tcl | testbench, co-simulation |
| co-simulation | circuits/logic_cosim.sp and build/logic/channel_logic.vvp | `make logic` | no bench; the obj_release deck runs it by name on request |
| transistor level | build/logic/logic_tr.sp | scripts/logic_spice.py | supply and power-down benches |
| XSPICE primitives | build/logic/logic_xspice.sp | scripts/logic_xspice.py | channel, calibration, wake and delay benches, and the obj_release test |

`make logic` builds all generated views, and `make logic-test` runs the testbench on the RTL and on the gate netlist. The synthesis flattens the modules into one netlist. All three subcircuits have the channel's port order (`clk pd object_any obj0 .. obj7 win0 .. win7 share0 .. share7 winner0 .. winner7 passed0 .. passed7 no_object cal_done cal_fail code0 .. code4 vddd vss`), so a bench changes only the name on the instance line and the file that it includes (`.include circuits/logic_cosim.sp`, `.include build/logic/logic_tr.sp` or `.include build/logic/logic_xspice.sp`). The only subcircuits that they instantiate are kit cells and the kit's wire load, and signoff supplies their netlists.

logic_cosim runs the synthesised netlist in Icarus through d_cosim. A kit buffer at each input presents a real gate load and hands a clean edge to the adc_bridge, whose threshold is vddd/2. A kit buffer at each output, driven by a dac_bridge from 0 to vddd, gives the outputs real drive and edges. The bridges use 50 ps delays in place of the XSPICE default of 1 ns.

logic_xspice maps every cell, the port buffers included, to ngspice's XSPICE digital primitives, with a bridge at each port, whose events ngspice rolls back with a rejected time step, which d_cosim cannot do. The note "Logic path for the long benches" gives its mapping, delays and equivalence runs.

logic_tr is the same netlist as kit cells. scripts/logic_spice.py takes each cell's pin order from the kit's SPICE library and puts an estimated wire load (cparasitic, 1 fF plus 1 fF for each further pin) on every net inside the block, until the block is routed.

## Testbench

tests/logic/channel_logic_tb.sv checks the logic on the RTL and on the gate netlist against a stand-in channel, which takes its thresholds, offsets and noise from the channel model at tt. The expected outputs follow from the pixel voltages and the model without noise.

### Stand-in channel

Each row is eight pixel voltages v[k]. Pixel k flags (obj[k]) when

v[k] > mean(v) + epsilon(code, mean) + z[k] sigma(mean) + noise

where epsilon is the model's nominal epsilon of the code on the logic's code port, sigma is one sigma of the filter's threshold error, and both are interpolated linearly in the row's mean between the model's backgrounds. z[k] is a fixed draw of each pixel, in sigmas, so one draw gives a threshold offset that grows with the background as the model's sigma does. object_any is the OR of the obj lines. Among the flagging pixels the WTA takes the highest v[k] plus the cell's own offset draw (WTA offset sigma) and noise. Cells within 10 mV of the top cell tie, and two or three tied cells raise win and share, while four or more raise share alone, as the channel's second comparison does. Comparator and WTA noise are fresh seeded normal draws at every change of the row, the code or pd.

The lines follow a change of the row or the code by 1.35 us (level_up and the comparator at one LSB), and read inverted until 3 us after pd last fell, so the search must not read the first trial early. Cases of pure output qualification drive the lines straight, as before.

| Setting | Value | Reason |
|---|---|---|
| offset draws | $dist_normal, seed 11 | one set of z[k] and WTA offsets a mismatch case |
| noise draws | $dist_normal, seed 23 | comparator and WTA noise |
| random rows | $urandom, Icarus's fixed seed | row levels and pixel choice |
| tie window | 10 mV | must exceed ten sigmas of WTA noise, or the bench fails at once |
| clear winner lead | 30 mV | over the next passing cell, with offsets |

### Model tables

tests/logic/channel_model.svh holds the model's numbers as SystemVerilog, and the testbench includes it. It is generated and committed, and its first line says so. The model writes a record model.json in its run folder, and

```
make logic-table MODEL_JSON=<run folder>/model.json
```

runs `python3 -m bronze_spot.logic_table`, which reads and checks the record and rewrites the file. A record with a wrong shape, a background list that does not rise or does not cover 1.3 to 2.4 V, a value that is not a finite number, or a sigma below zero is refused, and the old file stays.

| Key | Content |
|---|---|
| corner, source | one-line texts, copied into the file's second line |
| backgrounds_v | at least two backgrounds, rising, covering 1.3 to 2.4 V (12 points in the model) |
| epsilon_mv | 32 lists, one a code, each of one value a background: nominal input-referred epsilon |
| threshold_sigma_mv | one sigma of one pixel's threshold error from mismatch, one value a background |
| comparator_noise_mv | rms input-referred comparator noise, an estimate from .noise |
| wta_offset_sigma_mv | one sigma of one WTA cell's input offset |
| wta_noise_mv | rms WTA noise, an estimate from the input device's shot noise |

The committed file was generated from the model bench's record at tt (`signoff sim signoff/bronze_spot.toml model --corner tt --samples 0`, then `make logic-table MODEL_JSON=.../model.json`), and its second line names that source. Its epsilon and threshold errors are measured from the row average, as the stand-in uses them.

### Expected decisions

The code in use is the smallest code at which no pixel of the dark frame flags, plus two, held at 31, and cal_fail is set when code 31 still flags. A trial in which a pixel's margin lies within five sigmas of comparator noise (2.4 mV with the model's tt record) may read either way, and the smallest holding code may then lie on either side of that code. Every other trial is exact, so the code is checked exactly unless a trial was within noise.

In run mode a pixel within one code of its threshold at the code in use may pass or not. Every other pixel's decision is exact. The winner must be the leftmost of the passing cells that tie with the top one, where the tie follows from the model without noise. A cell within 5 mV of the tie window's edge, or of the top, lets any such cell win, and the bench counts those rows.

### Cases

| Case | Count | What it checks |
|---|---|---|
| power-up from unknown flops | 1 | every flop, the clock gate's latch and the inputs start unknown, and pd rises before the first clock edge; no output is unknown or shows a decision at once and over 20 cycles, and a calibration at threshold 12 follows |
| threshold 0 to 31 | 32 | a dark frame with one pixel raised so that it flags up to one code below the threshold and holds from the threshold on (at threshold 0 it flags at no code), which gives codes 2 to 30 for thresholds 0 to 28 and code 31 from 29 on, with pd released at one of 13 clock phases |
| no threshold, code 31 flags | 1 | code 31 and cal_fail with cal_done |
| threshold at code 1.02, 4.00, 27.98, 28.02, 30.98, 31.02 | 6 | a pixel whose threshold lies within noise of a code, near the code where the code in use reaches 31 and near cal_fail, with either neighbouring outcome accepted, then 10 clear and 4 near-threshold rows |
| one pixel at 1.5 V on the dark frame | 1 | every code flags, which gives code 31 and cal_fail, then 10 clear and 4 near-threshold rows |
| offset set 1 to 12 | 12 | a seeded draw of every pixel's threshold offset and WTA offset, calibration on the dark frame, then 40 clear and 8 near-threshold rows |
| ties on the matched channel | 1 | without offsets, exact ties of 2 to 7 pixels at 2.0 V on 1.3 V from every first position (48 rows) give the leftmost tied pixel, and eight equal pixels, a uniform row, give no object |
| pd pulse during the search | 1 | a pd pulse 7 us into a search clears it, and the next search starts afresh |
| pd cycle with the clock stopped | 1 | from run mode, the clock stops high, pd is high for 1 ms, and falls 10 us before the clock restarts; the outputs hold throughout and a new calibration follows |
| pd pulse shorter than a clock period | 1 | a 126 ns pulse in run mode between two rising edges holds the outputs and starts a new calibration |
| 2-way to 8-way tie | 7 | lines driven straight from every first position, where the leftmost tied pixel wins, also with every other cell's win and share lines high |

A clear row has zero to three spots between 30 mV above a background and 2.4 V, on a background of 1.3 to 2.2 V with 10 mV of spread. It is redrawn until no pixel is within one code of its threshold and the winner leads the next passing cell by 30 mV. A near-threshold row places one spot's margin evenly within one code of its threshold, on a background that the filter clearly holds. Each calibrated case with a model row also checks its own dark frame in run mode.

Every calibration also checks that the outputs hold until cal_done, that cal_done comes within 16.5 us and at least two cycles after the final code, and that the gated clock is quiet in power-down and after cal_done. The power-up, threshold and pd cases end with random lines that check the output qualification (1,370 rows in all).

Icarus starts every flop and latch as unknown, and on the gate netlist an output that is known from an unknown start is known, and the same, from any start. The power-up case therefore stands for every random start state, without drawing any.

### Figures

The bench prints one line per case, `pass` or `MISS` with its number of failures, then the model counts, `failures = N` and `reset_unknowns = N`. reset_unknowns counts unknown outputs in the power-up case. `make logic-test` fails unless both are 0 on both views, and bronze_spot/logic_bench.py gives the sign-off the worse view of each. A case that misses stays in the list.

With the model's tt record both views gave the same counts (`make logic-test` in the CI run on bbacb59):

| Count | Value |
|---|---|
| cases | 64 passed, 0 missed |
| calibrations against the model | 57, of which 34 had a trial within noise and 5 ended one code off the noiseless result |
| clear rows | 550, 497 with an object |
| near-threshold rows | 124, 67 passed, 7 decided against the noiseless model |
| tie rows on the matched channel | 48 |
| rows with a WTA decision within noise | 0 |
| failures, reset_unknowns | 0, 0 |

### Planted fault

tests/faults/guard_three_codes.patch sets the guard of calibration_search to three codes, as a guard counted above the largest flagging code would be, while the search ends on the smallest holding code. The [[fault]] entry guard_three_codes expects it to fail the logic_bench row. On a copy of the project with the patch applied, `make -s logic-bench` printed `failures = 27` and `reset_unknowns = 0` with the model's tt record, and 27 cases missed. Every calibration whose smallest holding code is 28 or less ends one code high, and fails wherever no trial was within noise.
