Hold signal read at a switch edge
=================================

The first noise bench took the 0.1 dB signal as hold_q minus hold_i, each read
at the end of its own phase. Those instants are also the edges where a hold
switch opens, and the value read there carried part of the switch charge.
With the output falling with amplitude the error added to the signal and made
the decision noise at typical read 0.032 dB. A printed waveform at slow showed
hold_q 0.75 mV lower at the edge than 1 ns later.

The signal is now the step of the detector output between the two phases,
averaged over each phase after the detector has settled, times the hold's own
response to a whole phase. The hold is still read inside the I phase, 0.2 ns
before its edge, for the time constant.
