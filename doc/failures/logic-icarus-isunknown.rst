Icarus reports a wide concatenation as unknown
==============================================

The reset check of the SAR testbench failed on every clock edge with an unknown output,
although every output printed as 0 or 1. Icarus Verilog 13 returns 1 from
``$isunknown`` on a concatenation wider than 32 bits even when no bit is x or z, while
the same value held in a 52-bit variable is judged correctly.

The testbench gathers the outputs into one 52-bit vector and checks that vector.
