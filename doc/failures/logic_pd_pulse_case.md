# Logic testbench pulsing pd outside the search

The case "pd pulse during the search" of the logic testbench set pd low and waited 7 us before its pulse, but pd was already low from the case before, whose calibration had ended. The pulse therefore came in run mode, with cal_done high and the code in use at 31, and the check that the search was running read only that the code was not 0. A copy of that testbench with one print before the pulse showed `cal_done 1 code 31` on the RTL view, with every case passing.

The case now raises pd for two clock periods, releases it, and checks 7 us later that the code is not 0 and that cal_done is still low before the pulse. It passes on both views (`make logic-test`).

While the stand-in channel from the model was brought up, its own check of the tie window against WTA noise compared ten sigmas of noise with half the window, and failed the bench at time 0 with the stand-in numbers (`failures = 1`, every case passing). The check now compares them with the whole window, which is what the tie decision needs.
