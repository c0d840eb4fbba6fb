# Output delay counted inside the decisions' bound

The first SDC of the logic flow gave every output an output delay of 250 ns against clk, and bounded the paths from the asynchronous inputs by `set_max_delay 10`. OpenSTA counts an output's external delay inside a max_delay bound, so the path from obj[6] to winner[7] had a required time of -240 ns and a slack of -241.7 ns at the slow corner.

The qualified decisions (winner, passed, no_object) now have an output delay of 0 and a bound of their own, `set_max_delay 10 -to`, with no hold check. Only the registered outputs (code, cal_done, cal_fail) keep the 250 ns output delay. The same path then had 8.25 ns of slack, and check_setup reported nothing.

The run was OpenSTA alone on the synthesised netlist, before any flow run: `sta -no_init -no_splash -exit` on a script that reads sg13g2_stdcell_slow_1p08V_125C.lib and build/logic/channel_logic.v, links channel_logic, reads flow/channel_logic.sdc and calls report_checks for max and min paths.
