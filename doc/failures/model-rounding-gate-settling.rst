Model rounding without the gate's settling
==========================================

With the DAC's sense moved to the I ports, the loop's balance at the slow
corner moved from 23.49 to 23.52 codes, so the rounding decision (I at 23
against Q at 24) read +0.0043 dB of I above Q in AC instead of +0.009 dB. The
transistors ended at 24 with either tone, and the model at 23, one step of
0.17 dB away, against the specification's 0.1 dB (calibration testbench,
clean-clone CI run of commit bee1e1d).

The rounding decision's Q phase starts with the code's step from c to c + 1,
and the gate takes about 11 ns to follow it at the slow corner. The hold
integrates Q partly at c, where Q is larger, so the transistors' decision
leans toward c + 1. The model set the gate to the new tap at once, so it had
no such lean and turned a decision that the transistors did not.

The model's gate now relaxes toward each tap with a time constant that a
short transient of the DAC on the filter, mux and detector gives at each
corner, from the code nearest the balance to the next one up. The time
constant is the one whose hold-weighted error over a 7-cycle phase equals that
of the real gate. In the clean-clone CI run of commit 067340b it is 8.0 ns
at tt, 11.1 ns at slow and 5.2 ns at fast, and the model ends on the
transistors' code in all six calibrations, with 0.021 dB or less of
imbalance error at the slow corner. With the slow corner's parameters from
before the sense moved, the model ends on 23, as the transistors did there.

A model gate that settles in 11.5 to 14 ns would agree in all three slow
cases, and one of 10.6 ns, from a step at 23 rather than at the balance code
24, would not. The agreement at a balance this close to the middle of two
codes therefore rests on a few hundredths of a code, and a later change that
moves a locked corner's balance near the middle of two codes can turn it
again.
