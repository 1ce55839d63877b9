Mux leak with eight-finger switches
===================================

The first layout of the 20 um mux switches (ng = 8) kept one open stub of the
opposite phase beside each output, as drawn for the 10 um switches. Extracted,
each output had 2.56 fF to the input of the switch beside it and 1.69 to
1.71 fF to the stub, against 1.29 and 1.21 fF with 10 um. The coupling between
the interleaved strips grows with the finger count, while the stub grows only
with the length of the row. The core testbench gave 0.056, 0.101 and 0.047 dB
of mux imbalance at tt, slow and fast, against 0.003, 0.015 and 0.001 dB with
the 10 um layout.

A second stub below the output track, over six of the eight finger pitches and
run back to its spine beside the input track, balanced the leak (0.010, 0.009
and 0.010 dB) but coupled the two pins of each pair through 6.8 fF instead of
1.5 fF. That raised the load of each pin at 8 GHz from 100.6 to 108.0 fF at
tt (pin load testbench) and lowered the gain to the holds from 20.1 to
19.3 V/V (noise testbench, tt, 50 mV tone).

The lower stub now covers the device alone and is tied to the upper stub by a
Metal3 jog at the outer strip. The tracks over each switch were spread to
0.25 um (input), 1.0 um (lower stub), 1.5 um (output) and 2.0 um (upper stub)
above the device's edge, so the lower stub keeps 0.46 um from the input
track. Each output has 2.35 fF to the input beside it and 2.36 to 2.39 fF to
the stubs, the two pins of a pair 3.0 fF, and the mux imbalance is 0.009,
0.007 and 0.009 dB (core testbench, extracted, worktree commit 13173a4).
