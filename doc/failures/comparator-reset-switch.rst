Comparator reset switches near threshold
========================================

The offset storage nodes were first reset to the 0.7 V reference through
single NMOS switches. With the gate at vdd the overdrive is under 0.1 V, so
the reset resistance reached tens of kohm and the storage capacitors did not
settle within the auto-zero phase. The residual offset then depended on the
previous decision, and eight mismatch samples spread over 0.27 mV (one sigma).

The resets are now transmission gates driven by az and az_b. The same
comparator-only staircase transient (schematic, typical, seeds 1 to 8) gives
0.11 mV (one sigma) about a mean of -0.02 mV.
