DAC mirrors on the supply
=========================

The replica feed and the string feed were mirrored from the reference diode
through 4 um by 4 um NMOS devices whose drains sit at vdd less a PMOS
gate-source voltage. Their current rose 6 % from 1.08 V to 1.32 V, and the
balance code of one crossing (ss, rppd bcs, cmim wcs, -20 C) moved from 29.2
to 21.8 over the supply range (tuning testbench, schematic, 64 crossings).
This alone took seven codes of the 27 between the spare codes. Each mirror
now has an NMOS cascode whose gate is the replica gate, which is a low
impedance that does not follow the supply, and the same crossing moves by 3.6
codes. The cascodes would hold the feeds off at power-up, so a 0.15 um by 20 um
PMOS from vdd pulls the replica gate up with 0.1 to 0.3 uA.
