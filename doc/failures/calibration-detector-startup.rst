First decision taken while the detector starts
==============================================

At the fast corner with the 100 mV tone the calibration ended at code 16, the
start code, 7 codes above the AC balance code of 9. Every decision after the
first saw I above Q and stepped down, so the search came back to 16 from
above. The first decision, at code 16, had seen Q 24 mV above I.

The calibration testbench released rst_n 20 ns after time zero. Its operating
point has the logic's outputs low, so the bias and the detector are off at
time zero and come on with en at the first clock edge. The supply current
reached 90 % of its final value only about 60 ns later, at every corner, while
the first I phase ran from 55 to 95 ns. hold_i then integrated a detector
output that was still rising, and hold_q a settled one. At tt and slow the
balance code lies at or above 16, where this error points the search the
right way, so only the fast corner, whose balance lies below 16, showed it.

The datasheet already asks for rst_n to be held low for 2 us at power-up, and
the bias is on while rst_n is low. The testbench now holds rst_n low for
100 ns from its reset operating point, so the detector is up before the first
phase. A restart after done needs rst_n low for 2 us, as the datasheet asks,
because the tuning gate settles more slowly than the detector powers up.
