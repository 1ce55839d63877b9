Resolution testbench amplitude schedule past its last point
===========================================================

The I and Q amplitude schedules of the resolution testbench are behavioural
sources with a ``pwl(time, ...)`` table. Unlike the PWL of an independent
source, this function extends the slope of its last segment past the end of
the table. Both tables ended on the 0.1 ns step at 350 ns, so the I gain ran
down at about 4 per ns and the Q gain rose at about 0.12 per ns. By 370 ns the
inputs of the mux swung by more than 1 V, and at the fast corner with the 100
mV tone the run stopped near 480 ns with "timestep too small" on an npn13G2 of
the detector (exploration run, schematic, pair at 0.28 of the tone). At the
other corners the fourth decision was taken on clipped inputs, so it showed
nothing about resolution.

Each table now ends with a flat segment to 600 ns, past the end of the run.
