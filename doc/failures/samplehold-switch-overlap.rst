Hold switch halves overlapping at the phase change
==================================================

The NMOS half of each hold switch turned on through 10 kohm and off through a
pull-down, so the I hold opened before the Q hold closed. The PMOS halves
were driven straight from samp_i_b and samp_q_b, whose edges coincide, and
after they were widened from 2 um to 8 um for the hold levels of the 100 mV
tone, the opening I hold and the closing Q hold conducted together for a
moment through the integrating node. hold_i then lost charge to hold_q,
which had just been cleared to ground. At fast with the 50 mV tone the
resolution testbench read 0.02 and -2.59 mV for the two 0.1 dB decisions, an
offset of 1.3 mV toward Q against a 1.3 mV signal, and at the 100 mV tone the
offset reached 1.5 mV (10 ps step, schematic).

Each PMOS half now turns on through its own 10 kohm from the inverted select
and off through a pull-up driven by the select, as the NMOS halves do. The
same run then read 1.19 and -1.41 mV, an offset of 0.1 mV.
