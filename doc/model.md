# Model of the filter and the WTA

The model in bronze_spot/model.py predicts each pixel's filter switching point, its spread from mismatch, the noise at the comparator node, the false-object rate on dark frames after calibration, and the lead that the WTA needs. Its parameters come from block runs that the command bench model (bronze_spot/model_bench.py) makes at the corner under test, so a model figure always belongs to one corner. The bench writes no cache. Every run starts from the netlists that signoff hands it.

## Block runs

| Deck | Circuit | What it gives |
|---|---|---|
| switch | filter row (level_up, bias, vtoi, average, eps_dac) with slices on pixels 1 to 7, pixel 0's copy and unit held | the comparator's balance level, the bank and replica levels, and pixel 0's switching point on transistors at codes 2 and 16, backgrounds 1.3 to 2.2 V in 50 mV steps |
| vtoi | bias and one vtoi, outputs held at the levels of the switch deck, input 1.25 to 3.0 V | I_cmp(V), I_bank(V), I_rep(V), and gm/I of the input device and the four PMOS |
| average | bias, average and eps_dac, the copies' sum S as a source and the replica's half copies as a CCCS of it, units held | I_unit(S, c) and I_eps(S, c) for all 32 codes, gm/I of a unit and of the DAC diode |
| noise0, noise1 | filter row with pixel 0's copy and unit on one slice, the node sensed by 10 MOhm to the balance level, pixel 0 at its modelled switching point, code 2 | input-referred noise density at 1.3 V and 2.2 V (Sparse, since KLU breaks .noise) |
| resistor | one rppd of the V-to-I size at 10 uA | its noise at 10 MHz against 4kTR, so that a silent resistor stops the bench |
| wta | eight wta_cell schematics on one common node (the cell is drawn inside the slice), lead on cell 0 | gm/I of the input device (n U_T) and of the load, copy and sink |

The switch deck holds pixel 0's copy and unit outputs apart, each with a source at the comparator's balance level, and takes the switching point where their currents are equal. It drives the inputs through the benches' 10 kOhm. Without those resistors its first operating point needed a transient at tt, which ran 3 minutes and failed.

## Equations

A pixel passes where the copy into its comparator node exceeds the unit copy of the bank:

    I_cmp(V_0) > I_unit(S, c),   S = I_bank(V_0) + 7 I_bank(V_b)
    I_unit(S, c) = kappa(S) (S + I_eps(S, c)) / 8

epsilon is the switching point V_0 less the background V_b. The V-to-I transfer I = (V - V_GS)/R, the mirror and bank ratios and epsilon's fall with the background all come in through the tables of the block runs, so the model makes no square-law assumption about them.

Mismatch is drawn for every device that sets a pixel's threshold, with the kit's Pelgrom coefficients (delvto and factuo over sqrt(W L), read from the kit's mismatch library) and the sizes read from the netlist. A device's relative current error is e = -(gm/I) dV_T + dbeta/beta at its own gm/I. The input device counts as an input offset dV_T + (I/gm) dbeta/beta, and rppd as dR/R with smm_rsh over sqrt(W L). We take that scaling from the kit's parameter name and did not check it against the r3_cmc model's code. Each pixel then passes where

    c_k I_k(V_k) > u_k kappa (sum_j b_j I_j(V_j) + I_eps (1 + d)) / 8

with c_k and b_k the errors of its comparator and bank copies against its diode, u_k its unit against the mean of the eight bank units, and d the DAC's error. The cascodes are left out. The threshold error of pixel k is its margin at the nominal switching point over the filter's transconductance d(surplus)/dV_0.

The calibration is the logic's search, run on each of 100,000 seeded rows. Its register counts the trial codes at which some pixel passes on the dark frame with a fresh noise draw (register r tries code r - 1 up to 29, and code 31 above), so it ends on the smallest holding code, and the code in use is that plus two, held at 31. Code 2, the code in use on a channel without mismatch, is where the switching point, the threshold errors and the noise are taken. A false object is a pixel that passes on a later dark frame, again with fresh noise.

The WTA's common node splits the summed tail as exp(V_k/(n U_T)), so against N equal runner-ups the winner needs a lead of n U_T ln(N f/(1 - f)), where f = 0.275 is the sink's share of the tail. The offset adds 3 sqrt(2) sigma, with sigma from the input device and the load, copy and sink referred through n U_T.

The bench also writes model.json, the record from which `make logic-table` generates the logic testbench's channel tables (tests/logic/channel_model.svh, from the tt record). Its epsilon and threshold errors are measured from the row average, as the epsilon bench measures epsilon, which is 7/8 of the switching point's height above the other seven pixels.

## Noise

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The input-referred density at pixel 0 is integrated from 100 Hz (a 10 ms frame) through one pole at 1.59 MHz, the comparator's 100 ns decision. It includes the 10 kOhm source and the comparator of slice 0, which sits on the node. rppd gives 0.98 to 0.99 of 4kTR at 10 MHz at every corner, so the poly resistors make noise in these decks. The WTA noise is the input device's shot noise in the same band. It is an estimate from the operating point, not from .noise.

## Results

From the model bench of the CI run on commit bbacb59 (2026-12-25, slices extracted in the transistor decks, other blocks schematic). `signoff sim signoff/bronze_spot.toml model --corner tt` gave the same at tt.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| model against transistors, worst over 38 points (mV) | 0.042 | 0.061 | 0.033 |
| epsilon at code 2, 1.3 V / 2.2 V, model (mV) | 12.7 / 6.5 | 11.9 / 5.4 | 15.6 / 8.4 |
| threshold error one sigma at code 2, 1.3 V (mV) | 16.9 | 17.7 | 16.2 |
| threshold error one sigma at code 2, 2.2 V (mV) | 26.4 | 28.9 | 24.2 |
| noise, worst of 1.3 V and 2.2 V (mV rms, estimate) | 0.57 | 0.54 | 0.59 |
| false objects on dark frames after calibration | 0 in 100,000 rows | 0 in 100,000 rows | 0 in 100,000 rows |
| codes in use (most rows) | 2 to 17 (5 to 7) | 2 to 20 (5 to 8) | 2 to 16 (4 to 7) |
| WTA n U_T, offset sigma (mV) | 32.8, 1.19 | 26.0, 1.14 | 38.9, 1.15 |
| WTA lead, seven runner-ups, 3 sigma (mV) | 37.1 | 30.2 | 42.9 |

The threshold error at 2.2 V splits into these groups at slow_cold (mV, one sigma): input and resistor 2.2, PMOS copies 13.1, bank and unit NMOS 25.7, DAC 0.09. The unit NMOS (8 by 2 um, gm/I about 22 /V) dominates, then the PMOS copies. The dark frame's spread sets the code in use, and at 2.2 V the spread is about 1.6 times larger while epsilon is smaller.

The WTA lead from the model lies within the wta bench's 30 to 46 mV on transistors. The model uses the cell's schematic and the bench the extracted slice.

## What the model does not cover

- Its mismatch spread has not been compared with a transistor run of many samples. The calibration bench's codes in use (4 to 11 over 15 samples) lie within the model's distribution.
- The cascodes' mismatch, the replica resistors and the epsilon transistor's mismatch are left out.
- The false-object rate counts dark frames only. Uniform rows at higher backgrounds are not modelled here.

## Planted fault

tests/faults/replica_copy_on_bank.patch wires pixel 7's replica copy to the sum bank in the filter row. The blocks that the model runs alone do not change, and the transistor switching point moves. At tt the model bench gave switch_error_mv = 112.9 against the row's 10 mV (run on a patched copy with `signoff sim signoff/bronze_spot.toml model --corner tt --samples 0`).
