Buffers on the free-running gated clock
=======================================

The first routed block with the phase, step and select gates read 138.1 uW
while calibrating (flow testbench, uncommitted tree on commit 58547c5), with
0.026 ns of slack at the slow corner. Only the cycle count and the phase and
step gates were left on ``gclk``, five loads in all, but ``-clk_nets`` still
named ``gclk``, and the tree builder gave it a root and two leaf buffers. They
ran on every cycle and took 18.3 uW, and their 0.3 ns of latency sat on every
path to an output.

``-clk_nets`` now names ``step_clk`` alone, the one gated clock with more than
eight loads. ``gclk``, ``phase_clk`` and each ``select_clk`` are driven
straight from their gate.
