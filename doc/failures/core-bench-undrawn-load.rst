Undrawn detector in the core testbench
======================================

The core testbench first loaded the mux with the detector cell, listed in
signoff/core.toml with no layout. Single-bench runs printed both rows as met,
but the whole sign-off of the drawn core failed them both with "detector has
no layout yet", because a configuration of drawn cells judges a row only on
drawn cells. The detector stays a schematic by design.

The testbench now writes out the detector's input stage and its dummy as kit
devices, sized as in the detector cell up to its second RF stage, which sets
the load that the mux sees at 8 GHz. The mux imbalance with this load is 0.003,
0.015 and 0.001 dB at tt, slow and fast (core testbench, extracted), against
0.009, 0.017 and 0.007 dB with the whole detector of the earlier design.
