# Slice layout

The slice (comparator, gating switch and WTA cell) is drawn by scripts/slice_layout.py from the kit's PCells in SG13_dev: nmosHV and pmosHV for every transistor, and cmim for the comparator's clamp feedback capacitor. `make layout` writes build/gds/slice.gds in about 3 s, and `make layout-png` draws doc/slice_layout.png from it with scripts/slice_png.py. The GDS is not kept in the repository.

![slice layout](slice_layout.png)

## Floorplan and pitch

The cell is 20.0 um wide and 55.85 um tall (1117 um2), and nothing is drawn outside that box. Eight slices sit side by side at a 20.0 um pitch. We checked the abutment by running the kit's DRC deck through signoff on three copies placed at 20.0 um, which gave no violation. That array was a temporary file and is not kept.

The cell is built as horizontal bands, from the bottom edge up.

| y (um) | Band |
|---|---|
| 0 to 0.9 | vss rail over a substrate tie strip |
| 1.5 to 12.8 | WTA input device with its dummies; gating switch on the right, its PMOS in a vdda well of its own |
| 12.9 to 13.95 | src keeper: park sink and park device between the src bar and the vss rail, the park device on the src bar's right end |
| 13.4 | diode track on Metal3 |
| 14.15 to 15.05 | vss rail |
| 15.5 to 20.2 | power-down pull-downs, output inverters' NMOS, tail and sink row |
| 21.2 to 24.7 | WTA channel, eight Metal3 tracks, vcom and vbn among them |
| 25.15 to 26.05 | vdda rail over a well tie strip |
| 26.7 to 34.5 | load and copies, output inverters' PMOS |
| 34.75 to 35.65 | vdda rail |
| 36.3 to 40.9 | comparator PMOS, stage one on the left half and stage two on the right |
| 41.5 to 45.5 | comparator channel, nine Metal3 tracks, pd among them; the clamp's MIM capacitor above it |
| 44.9 to 47.1 | the two input PMOS, each in a well of its own |
| 48.0 to 54.7 | comparator NMOS |
| 54.95 to 55.85 | vss rail |

Metal1 and poly join the fingers of a device, short Metal2 columns take each terminal to a Metal3 track of its channel, and the few nets that cross the cell (obj, objb, pd, vbn, the switch well's vdda and a vss spine that joins the three vss rails) run on Metal4, as does vbn up to the second stage's bias load. The clamp's 1.4 um by 1.4 um MIM capacitor lies over the comparator channel, with its Metal5 bottom plate on the node's Metal4 drop and its TopMetal1 top plate taken down to amp's Metal4 drop beside it.

## Ports

Every port is labelled on metal in the top cell, inside the 20 um width.

| Port | Layer | Where |
|---|---|---|
| vin | Metal2 | column to the bottom edge, x = 8.34 |
| node | Metal3 | comparator channel track, y = 43.5 |
| obj | Metal3 | comparator channel track, y = 42.0 |
| win | Metal2 | column at x = 7.16 through the WTA well |
| share | Metal2 | column at x = 8.50 through the WTA well |
| vcom | Metal3 | rail, edge to edge, y = 22.2 |
| vbn | Metal3 | rail, edge to edge, y = 22.7 |
| pd | Metal3 | rail, edge to edge, y = 41.5 |
| vdda | Metal1 | rails, edge to edge, y = 25.6 and 35.2 |
| vss | Metal1 | rails, edge to edge, y = 0.45, 14.6 and 55.4 |

## Matching and ties

- The WTA input device (80 um / 1 um) is drawn as eight 10 um fingers with a dummy finger at each end, so every active finger has the same neighbours. Each dummy has its gate and both sides on src, so it carries nothing and LVS drops it.
- The load, the copy and the share copy (8 um / 2 um each) are drawn as three rows of four 2 um fingers under one poly gate. Each row has two drain stripes, set as load and copy, share copy and share copy, then copy and load. The load and the copy alternate along each row and each column, and all three devices have their centroid in the middle of the block.
- The tail, the comparison sink and the share sink (1, 2.2 and 0.8 um, all 4 um long) stand on end in one row of islands under one poly gate on vbn. No legal width divides 1 : 2.2 : 0.8, since that needs 0.2 um and the minimum is 0.3 um. We drew them as 2, 4 and 2 fingers of 0.5, 0.55 and 0.4 um, in the order share sink, sink, tail, sink, sink, tail, sink, share sink, so each has its centroid in the middle of the row. The schematic now gives the same finger counts (ng=2, 4 and 2), with every total W and L unchanged.
- The schematic also gives ng=4 for the load and copies and ng=2 for the switch's NMOS and PMOS, as drawn, so the schematic simulations use the drawn finger widths. These are the only circuit changes.
- The comparator's two stages lie side by side in one orientation. The diode PMOS of the two stages are 10 um apart in the PMOS band, the two input PMOS are 10 um apart in their wells, and the stage-one sink and the stage-two load both stand on end in the NMOS band. The stage-one diode is drawn as two 4 um fingers and the stage-two diode as one, since the second stage's trip need only lie inside amp's swing. The local inverter's pull-down and sq's power-down hold share one vss stripe.
- Every vss rail sits on a substrate tie strip and every vdda rail on a well tie strip. The switch PMOS has a tie strip to vdda in its own well, and each input PMOS has a tie strip to its own source, as the schematic wants. We drew no closed guard rings, since the kit's latch-up rules (LU.a, LU.b) ask only for a tie within 20 um, and every device here is within 7.5 um of one.

## Checks

`signoff run signoff/slice.toml` ended in SIGNOFF PASS, in about 20 s of wall time on this machine.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and netgen | 42 devices and 10 ports match |
| Extraction, capacitance only | 138.8 fF of wiring |
| slice_decision_delay, at most 100 ns | 43.40 ns at tt, 43.44 ns at slow_cold, 43.70 ns at fast_hot |
| Planted fault sink_row_vbn_via_missing | caught by LVS |

The lock check was not applicable in this worktree, which has no shared lock beside it. The project's signoff/slice.limits.toml is equal to the locked copy.

The bench, benches/slice.sp, drives the extracted slice with a net node current that steps from -1 uA to +1 uA and back. It loads obj, win and share with the input inverter of a level shifter on vddd, and stands for the other seven cells with seven tails on vcom. It prints the delays from the step to each output crossing half of vdda. Each corner takes about 8 s through `signoff sim`, extraction included.

| Delay (ns) | tt | slow_cold | fast_hot |
|---|---|---|---|
| obj rise, extracted | 43.40 | 43.44 | 43.70 |
| obj fall, extracted | 30.22 | 32.71 | 30.92 |
| win rise, extracted | 61.94 | 57.98 | 66.25 |
| win fall, extracted | 162.71 | 150.90 | 177.65 |
| obj, worse edge, schematic | 30.33 | 29.91 | 30.86 |
| win, worse edge, schematic | 113.32 | 104.99 | 124.65 |

The win figures include the comparator. win falls slowly because in this bench no other cell takes the tail when the switch opens, so out falls only at the sink's current. The src keeper made win rise about 20 ns faster and win fall about 11 ns slower. A likely cause of the slower fall is the keeper's 0.15 uA, which the opened cell's copy still carries. The schematic figures are from `signoff sim signoff/slice.toml slice --schematic`.

## Extracted capacitance

`signoff extract signoff/slice.toml` writes build/extracted/slice.spice in under 2 s. The totals below add every capacitor that touches the net in that file.

| Net | Wiring capacitance | Largest parts |
|---|---|---|
| node | 6.3 fF | 2.2 fF to amp, 1.9 fF to vss, 0.9 fF to s1 |
| vcom | 12.1 fF | 3.5 fF to out, 3.5 fF to vbn, 1.5 fF to vss |
| obj | 8.2 fF | 2.1 fF to objb, 1.8 fF to vdda, 1.0 fF to vss |
| win | 3.5 fF | 1.4 fF to outb, 1.1 fF to out2b |

The node's 2.2 fF of wiring to amp lies in parallel with the 3.2 fF feedback capacitor, so the drawn clamp loop has about two thirds more feedback capacitance than the schematic, and a release at a bright background is slower on the extracted slice (see the note on the decision delay). vcom runs beside vbn across the whole cell, so in a channel of eight slices that coupling grows to about 28 fF.

The extracted netlist keeps the slice's ports and flattens the inner nets, so a channel bench probes them as, for example, v(xchannel.xslice3.xcomparator_amp). The inner nets are xcomparator_amp, xcomparator_s1, xcomparator_s2, xcomparator_sq, xcomparator_pdb, xcell_diode, xcell_out, xcell_out2, xcell_outb and xcell_out2b, and the slice-level nets src and objb.
