Sample-and-hold switch overdrive at the slow corner
===================================================

The hold switches were first 4 um NMOS devices. The detector output sits near
0.4 V, so at the slow corner (1.08 V, -20 C) the switch has about 0.7 V of
gate drive and little overdrive after the body effect. Its resistance added to
the detector output resistance, and the small-signal time constant at the hold
reached 9 ns against the 5 ns limit.

The NMOS switches are now 16 um wide. An AC run from the rectifier node to the
hold (schematic) gives 3.3 ns at typical, 5.0 ns at slow and 2.6 ns at fast.
The PMOS halves stay off at these levels and are kept only for outputs above
about 0.5 V.
