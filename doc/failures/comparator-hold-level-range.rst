Comparator preamp gates at the hold level
=========================================

The preamp gates take the holds directly in the compare phase and the detector
output during auto-zero. The detector output rises faster than the amplitude,
so at the 100 mV tone the holds sit near 0.58 V at the slow corner (1.08 V,
-20 C), against 0.41 V at the 50 mV tone. The PMOS pair then needs more gate
drive than the supply leaves, its tail falls out of saturation and the gain to
the latch inputs drops from 31 to 0.009. The resolution testbench estimated
0.78 dB of decision noise at slow and 100 mV, and its two 0.1 dB decisions were
right only because of the noise draw.

Each preamp gate now sits behind a 1 pF cap_cmim. During auto-zero the gate is
held on gate_bias (10 uA into 36 kohm of rppd, about 0.4 V) while the cap top
sits on the detector output, and in the compare phase the top moves to its
hold. The gates then stay near gate_bias at every tone. The noise testbench
moves its comparator inputs to gate_bias after the first operating point,
because the floating gates otherwise follow the source ramp of the transient
fallback to the hold level.

The estimate came back near the 50 mV figures, but the resolution transient at
slow and 100 mV made the fourth decision wrong in both runs. Its holds were
already wrong before the comparator read them. At the end of the Q phase of
the second and fourth decisions, hold_i stood 2.3 mV and 2.0 mV above hold_q,
although the second had I and the fourth had Q 0.1 dB higher, so the holds
carried an offset of about 2 mV and almost none of the 6.5 mV signal that the
noise testbench gives for 0.1 dB. The hold PMOS switches were widened from 2 um
to 8 um in case the NMOS switches had stopped conducting at 0.6 V, and the
hold differences stayed at 1.3 mV and 1.0 mV. Whether the 2 pF that the cap
tops put on the detector output during auto-zero causes the loss was not
separated. A rerun of the resolution deck of the original design at the same
corner and tone, with the holds read at the end of the Q phase, gave hold_i
1.4 mV and 7.2 mV above hold_q in the second and fourth decisions, so the loss
of the hold signal at this tone is not caused by the series caps.

The series caps were first left out of the design for that reason. The lost
hold signal was later traced to the clear onto the detector's idle level (see
Holds cleared onto a weak idle level). With the holds cleared to ground and
the series caps in place, the resolution testbench at slow and the 100 mV
tone, at 0.20 of the tone, makes both decisions right with hold differences
of 2.20 and -4.29 mV, and the whole calibration at slow with the 100 mV tone
ends on the AC balance code (clean-clone sign-off run of commit 821388e).
