Detector gain stages in strong inversion
========================================

The first detector cut used PMOS gain stages with 0.5 um channels. At the
currents available they ran in strong inversion with gm/ID near 8, and the
two stages gave 2.0 and 1.5. The detector gain at the 50 mV tone was 4 V/V
against the 10 V/V needed.

The stages now use 0.13 um channels that are wide enough for weak inversion,
and the output stage has an NMOS mirror load. The degeneration resistor was
halved to 100 ohm and the rectifier devices were reduced, because the
collector capacitance limits the gain of the npn13G2 pair at 8 GHz.
