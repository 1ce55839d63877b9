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

Once the testbench held rst_n low for 100 ns, the window of the after-done
mean, from 10 to 30 ns after done, read 151.0 uW at tt. The supply current
still falls for about 25 ns after done while the detector and comparator
nodes discharge: 162 uW at 10 ns, 150 uW at 20 ns and 145.5 uW from 30 ns
on (calibration transient at tt, 100 mV tone). The earlier window had reached
45 ns past done and averaged the tail in. The mean now starts 30 ns after done
and runs for 30 ns.
