# Model bench operating points

## Inputs without their source resistance

The first switch deck drove the eight inputs straight from sources. Its first operating point (uniform 1.5 V row, code 0, pixel 0's outputs held at 1.5 V) failed dynamic and true gmin stepping at tt, fell back to a transient operating point, and stopped on 'timestep too small' after 3 minutes. The same deck with the benches' 10 kOhm in each input converged by dynamic gmin stepping in 6 s. The hold level (1.5 or 1.65 V) made no difference.

Fix: the model's filter-row decks drive the inputs through 10 kOhm, as every bench does.

## Balanced nodes in the noise deck

The noise deck first kept slices on pixels 1 to 7 with their copy and unit joined on each node, as in the channel. At slow_cold with a 2.2 V background its operating point failed gmin and source stepping and went to a transient, because seven nodes sat at balance with only the clamp followers to hold them. The other pixels' outputs now go to one source at the balance level, and slice 0 stays on pixel 0's node, which is held by the 10 MOhm sense resistor. The deck then converged at every corner.

Both were seen with `signoff sim signoff/bronze_spot.toml model --corner C --samples 0` (tt and slow_cold).
