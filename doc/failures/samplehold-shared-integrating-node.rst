Holds sharing one integrating node
==================================

With the holds cleared onto the level follower, both hold switches first hung
on one integrating node behind a single 12 kohm resistor. The model readout
testbench at the 50 mV tone (schematic blocks with the extracted mux,
temporary copy of the tree of commit 58547c5) gave 0.12 mV at tt and 0.24 mV at
fast for the 7-cycle decisions, but 0.41 mV and 0.72 mV (0.030 and 0.065 dB) for
the 4-cycle ones.

The I switch opens on the edge where the Q switch closes. Half of the opening
NMOS half's channel charge went to the shared node, which fell by 110 mV
within 0.1 ns, and the Q hold, which connects about 0.3 ns later through its
10 kohm gate resistor, shared that charge. The Q hold started its phase
1.5 mV further below its cleared level than the I hold, whose switch closes
while no other switch moves on that node. The start difference decays with
the hold's time constant, so it counted more in the 4-cycle decisions.

Dummies on the node side of each switch and PMOS dummies on the hold side,
with the node still shared, made it worse: 1.82 mV toward Q at tt for both
kinds of decision (0.10 and 0.14 dB). The I hold then opened while the closing
Q switch took charge from the same node, and the Q hold opened alone.

Each hold now has its own integrating resistor, and every switch half has a
half-size dummy on each side. The same runs then gave -94 and -13 uV at tt and
12 and 152 uV at fast (7-cycle and 4-cycle).
