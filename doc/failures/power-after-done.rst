Power after done
================

The first whole-circuit calibration at typical read 270 uW after done, against
150 uW. A transient with en low showed 20.5 uA in the DAC string and 70 uA in
the detector's output divider, which stayed across vdd. The supply current
also decayed over tens of nanoseconds after done, because the mirror gates
were left to discharge slowly. The divider now opens through a PMOS switch on
en_b, and the bias block clamps every mirror gate to its off rail. The DAC
string now carries the ibias pin current and draws nothing from vdd. The
clean-clone run gives 28 uW after done at typical, most of it the pin.
