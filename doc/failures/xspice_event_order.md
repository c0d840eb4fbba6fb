# XSPICE logic losing an edge when a gate posts ahead of itself

The first XSPICE view of the logic gave each primitive the Liberty rise and fall delays of its cell, as two numbers. On a short deck of the logic alone with its kit port buffers at transistor level (50 MHz clock, dark frame), the search ended after bit 1 with cal_done high and the code stuck at 2, where Icarus on the same netlist and stimulus ends on code 3 after all five bits.

We printed the digital nets of that run. When trial_bit[2] fell and trial_bit[1] rose 22 ps later, the NOR3 that reads both (rise 121 ps, fall 58 ps) posted a rise and then, from the second input, a fall due before it. The fall was dropped and the rise went through, so the NOR stayed high with a low in its inputs, and the next gate kept the wrong value until the decision edge. The run had 1263 time steps rolled back by ngspice's event scheduler. The same netlist with the transistor buffers replaced by 1 ohm resistors, which gave no rolled-back steps, searched correctly. So did the transistor-level run with one delay for both edges of every primitive. An earlier run with `inertial_delay=true` on the gates failed at the first decision in the same way: an O21AI whose 96 ps fall was cancelled 76 ps later by its other input let the fall through and never rose again.

Our reading is that an event posted ahead of a pending event on the same output can be lost when ngspice rolls back a rejected step. We did not trace it inside ngspice.

The fix is in scripts/logic_xspice.py. Every primitive has one delay for both edges, the mean of the Liberty rise and fall, and a flop's clear delay is never shorter than its clock delay, so every output posts its events in time order and no event is ever posted ahead of another. Gates use transport delays (no `inertial_delay`). The cost is accuracy on one edge: a cell whose rise and fall differ by 2d is off by d on each edge, 79 ps at most in this netlist (a NOR3 at 276 and 118 ps). The obj_release test (tests/logic) checks a whole calibration and the release of two passed lines with rolled-back steps in the run.
