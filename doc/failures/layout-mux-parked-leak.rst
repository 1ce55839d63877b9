Mux leak from the parked pair
=============================

In the first mux layout each output track ran beside the inputs of its two
switches. Extracted, every output had about 1.3 fF to each of the two inputs
that can reach it, most of it between the interleaved strips inside the
switches. When I is read, the Q input couples into the selected output
through that capacitance. The 90 degree shift of the capacitor puts the
quadrature leak in phase with the wanted signal, so it changes the magnitude
to first order, by about wCR_on (0.01), and with the opposite sign when Q is
read. The core testbench gave 0.17 to 0.31 dB of added imbalance at typical,
against 0.0006 dB on the schematic.

Each output now runs beside an open stub of the opposite phase of the input
on the same side (in beside the ip switch, qn beside the qp switch), 0.21 um
from the output track and reaching from the device to the middle of the row.
The output then couples about equally to both phases of the parked pair and
the two leaks cancel. The extracted imbalance is 0.007 to 0.017 dB over the
locked corners.
