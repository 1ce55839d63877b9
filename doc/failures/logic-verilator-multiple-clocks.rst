Verilator refuses a vector written under several clocks
=======================================================

With one always block for each group of eight tap selects, each on its own
gated clock, ``verilator --lint-only -Wall`` stopped on ``MULTIDRIVEN`` for
``sel_b``. The model build and the d_cosim library build treat that warning
as an error. Verilator judges the whole variable, not the bits that each
block writes, and points at the port declaration.

The registers are the internal vector ``taps``, whose declaration alone is
enclosed in a waiver of that warning, and ``sel_b`` is assigned from it.
