Comparator SR latch loading the StrongARM outputs
=================================================

The first comparator drove the NAND SR latch straight from the StrongARM
outputs. The SR latch gates present a capacitance that depends on the state
they hold, so the two outputs regenerated from unequal loads. At typical, with
1 mV at the input and no mismatch, the decision came out the wrong way, and in
the resolution testbench both 0.1 dB decisions followed the 3 dB decision
before them.

Each StrongARM output now drives an inverter of its own, and the inverters set
a NOR latch. The inverters are precharged together, so both outputs see the
same load whatever the previous decision was.
