.include circuits/channel.sp
.include build/logic/logic_xspice.sp

* SOLVER
* The rows are decided at whole-row times, the delays are read on a 10 ns grid and the
* logic's edges come from its own primitives, so reltol 1e-3 holds the decisions of 1e-4
* at about half the cost (channel bench at tt on the extracted slice, 4.8 against 8.7 CPU
* minutes).
* With KLU, a step that fails to converge can leave NaN in every node, and the run then
* stops on 'timestep too small' (see the failure note on that stop). chgtol 1e-15 puts
* the fF nodes of the comparators under truncation-error control, so their flips take
* short steps and rarely fail, and cshunt puts 1 fF on every node.
.option reltol=1e-3 cshunt=1f chgtol=1e-15

* SUPPLIES
* The run starts from zero with uic and ramps the supplies in 100 ns with pd high, as the
* chip powers up. In power-down, mismatch samples of the calibration bench found no
* operating point with KLU, even by the transient fallback.
Vdda vdda 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vddd})
