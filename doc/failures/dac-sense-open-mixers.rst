Sense current into the Q ports with open mixers
===============================================

The Type-I balance that the loop read moved with the mixers' impedance during
calibration, while the Type-II optimum did not. At the fast corner (extracted
filter and mux, AC code sweep) it lay at 8.68 codes with 500 ohm and 40 fF on
each quadrature pin and at 7.03 codes with 100 kohm and 1 fF, two codes from
the Type-II optimum at 9. The code nearest the balance then gave 35.7 dB of
image rejection, and one code lower 32.4 dB.

At a fixed gate voltage the filter's Type-I ratio does not move with the
port load, because both ports of a pair see the same admittance. The cause
was DC. The DAC's sense joined all four ports through 5 kohm each and
returned a few microamps that its sink does not take (4.5 uA at the fast
corner). In Type-I the I ports reach the IF port's common mode through about
100 ohm of filter branch, but the Q ports only through the 20 kohm centre
resistors. With 500 ohm mixers the Q ports rose 0.6 mV, and with 100 kohm
mixers 10 mV, which raised the Q triodes' resistance against the I triodes'.
A filter with the centre resistors cut to 1 kohm, tried only to confirm the
cause, moved the balance by 0.11 codes between the two loads.

The sense now joins the I ports alone, through 2.5 kohm each so the replica
sees the same source resistance, and the Q ports carry two matching
resistors to a node of their own with no DC path. The balance at the fast
corner lies between 8.57 and 8.62 codes for every mixer load from 500 ohm and
40 fF to 1 Gohm and 1 fF. Sensing the I ports alone with 5 kohm each, the
first try, doubled the sense node's offset and moved every balance code at
the fast corner down by 4.6 codes. Cutting the centre resistors would load
the IF port in use and was not kept.

The DAC settling testbench takes its reference taps from an operating point
with no tap selected, where the triodes are nearly off. Since the I ports
carry the whole sense current through those triodes, that reference sits
0.24 mV above the taps with a code selected at tt, so the row gate_settling
reads 0.22 and 0.23 steps at tt and slow against 0.15 and 0.11 before, while
the gate at the end of each phase moved by under 0.05 mV (testbench runs of
both trees). The row still holds against 0.25 steps. A reference taken with
the start code selected would remove the difference and is not built yet.
The move of the slow balance from 23.49 to 23.52 codes also turned the
model's rounding decision, which the gate's settling in the model now
follows (see the design failure note Model rounding without the gate's
settling).

