Code encoded from the tap selects misses the output budget
==========================================================

A trial SAR kept the code in the 32 tap select registers alone and drove
``code`` through a one-hot to binary encoder, five registers fewer. It read
108.0 uW while calibrating, but missed setup at the slow corner by 0.686 ns
on ``code[4]`` (flow testbench, uncommitted tree on commit 58547c5). The
select clock reaches the registers 1.14 ns after the edge, behind three
clock gates and two tree buffers, and the encoder adds three gates of about
0.25 ns each to the 2 ns that every output has.

The code is a register again, on ``step_clk``, and ``code`` leaves it through
an output buffer alone.
