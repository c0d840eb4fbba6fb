# Three codes of guard when code 0 holds

The specification asks for the smallest epsilon code that holds no-object, plus two codes of guard. The search kept a bit when its trial flagged an object, so it ended on the largest flagging code, and the code in use was that code plus three, held at 31. Code 0 was never tried. When no trial flagged, the search read as if code 0 flagged, and the code in use was 3. When code 0 itself holds, the smallest holding code is 0 and the code in use should be 2. On the filter row without mismatch code 0 holds at every corner, so the channel calibrated to 3 there, one code (about 5 mV at the dark level) more than the specification gives.

The logic testbench did not see it, because its expected code was the design's rule (largest flagging code plus three, with 0 read for no flagging code) and not the specification's. Once it expected the smallest holding code plus two, held at 31, its threshold-0 case failed on the RTL: `code 3, the model gives 2 to 2` (`make logic-test`), and every other case passed.

## Cause

Five trials of a search for the largest flagging code among codes 1 to 31 tell apart 32 outcomes, and "no code flags" and "only code 0 flags" both end on 0. The specification's rule needs code 0 tried as well.

## Fix

The search register now counts the trial codes that flag. Register value r tries code r - 1 up to r = 29, and code 31 from r = 30 on, so the register ends on the smallest holding code. Codes 29 and 30 are never tried: a smallest holding code of 29, 30 or 31 gives code 31 in use either way, so the 31 outcomes that differ (0 to 28, 29 to 31, and none) fit in five trials. The code in use is the register plus two, held at 31, and cal_fail is set when the register reaches 30 (code 31 flags). The trials, their timing and the 32 cycles to cal_done are as before. The register is kept apart from the code output, which stays a flop, so the logic has 25 flops instead of 20.

A sixth trial at code 0, run only when no trial flagged, was the other fix considered. It would add 2.5 us to wake (16.0 to 18.5 us against 20 us). It was not built.

The logic testbench now calibrates on a dark frame whose smallest holding code is each of 0 to 31, and on one with none, on the RTL and the gate netlist. The planted fault guard_three_codes, a guard of three codes above the smallest holding code, replaces guard_two_codes, which planted a guard of two above the largest flagging code.

## Runs

All on the first build of the mended search, 2026-12-25:

| Run | Result |
|---|---|
| `make logic-test`, RTL and gate netlist | 64 cases passed, codes 2 to 30 for smallest holding codes 0 to 28, code 31 from 29 on, cal_fail with none |
| the routed netlist of the flow run below under the same testbench | 64 cases passed, no unknowns after reset |
| `signoff sim signoff/bronze_spot.toml flow --corner tt` | no routing violation, slack 0.368 ns slow and 0.123 ns fast |
| `signoff sim signoff/bronze_spot.toml wake --corner tt` | code in use 2, first decision 16.025 us after pd falls |
| `signoff sim signoff/bronze_spot.toml calibration --corner tt` (five mismatch samples) | codes in use 5 to 10, every calibration row met |
| `signoff sim signoff/bronze_spot.toml delay --corner slow_cold` | code in use 2, decision delay 320 ns (260 ns at code 3 in the sign-off run before the change) |
| `signoff sim signoff/bronze_spot.toml epsilon --corner fast_hot` | ratio 1.607 at code 2, the least code measured |
| the planted fault on a patched copy, `make -s logic-bench` | failures = 27 |

The figures at every corner come from the whole sign-off run that the README names.
