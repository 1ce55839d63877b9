Comparator offset with a single preamplifier stage
==================================================

A single resistively loaded PMOS preamplifier ahead of the StrongARM gave a
gain of 5.3 at the latch inputs. Its own offset was stored, but the latch
offset divided by that gain left about 0.8 mV (one sigma) in eight mismatch
samples at typical, against a limit of 0.5 mV at three sigma.

The gain of one resistive stage is bounded by its load drop over nUt, so a
second stage was added with its own output offset storage, and the latch input
pair was enlarged to 8 um by 1 um. The gain to the latch inputs is now about
25, and the same eight samples give 0.16 mV (one sigma) about a mean of
0.14 mV.
