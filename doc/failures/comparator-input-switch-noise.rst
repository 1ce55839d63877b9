Comparator input switch noise
=============================

With the detector gain raised, the comparator became the second largest part
of the decision noise, 383 uV referred to its input at typical. The .noise
summary showed that 86 % of it came from the two 0.5 um NMOS switches that
join the holds to the preamplifier gates in the compare phase. Their channel
resistance and the preamplifier gate capacitance form a kT/C source of about
0.3 mV a side, and the first preamplifier stage passes it up to about 500 MHz.

The switches are now transmission gates of 4 um NMOS and 4 um PMOS devices,
and the estimate is taken at the latch inputs, behind the second stage, whose
bandwidth the StrongARM actually sees. The comparator part fell to 131 uV at
typical (noise testbench, schematic).
