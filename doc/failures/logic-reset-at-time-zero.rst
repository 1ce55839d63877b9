Reset held from time zero leaves the SAR unknown in simulation
==============================================================

With ``rst_n`` declared as 0 from time zero, the Icarus testbench saw every output
unknown until the first clock edge. The asynchronous reset is written as
``negedge rst_n``, and a variable that starts at 0 makes no edge.

The testbench now lets ``rst_n`` start unknown and drives it low 100 ps later, as a
supply ramp would, and requires every output to be known 1 ns after that. In the d_cosim
run the Verilator model starts two-state at 0 and takes its reset values at the first
rising clock edge, so a bench must hold ``rst_n`` low for at least two clock periods.
