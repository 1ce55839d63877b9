Pin load of wider mux switches
==============================

Widening the mux switches takes their noise out of the RF part of the
decision noise, but their capacitance loads the quadrature pins and lowers
the pair that reaches the detector. With 20 um switches each pin carries
39 fF more at 8 GHz than with 10 um (pin load testbench, extracted mux). In
the noise testbench the pins then sit at 0.123 of the tone instead of 0.134 at
the slow corner, and the gain to the holds falls from 22.2 to 20.1 V/V at tt
and from 16.5 to 14.1 V/V at fast, while it rises from 17.3 to 18.8 V/V at
slow, where the switches' own resistance costs most. The baseband and comparator parts grow
against the smaller signal, so the decision noise rose from 0.0337 to
0.0343 dB at tt and from 0.0427 to 0.0465 dB at fast, while it fell from
0.0366 to 0.0335 dB at slow (noise testbench, 50 mV tone, extracted mux,
tree of commit 72ebdd0 against worktree commit 13173a4).

The same loss narrows the resolution margin. Over the ten mismatch samples at
typical with the 50 mV tone every decision is still right, but the closest
one (sample 8, Q above I) keeps 31 uV of hold difference against 380 uV with
10 um (resolution testbench, same trees).

A schematic trial at 30 um (ng = 12) gave 6.17 nV/sqrt(Hz) of RF noise at tt
against 6.08 at 20 um, because the pin load there costs more detector noise
than the switches save, and 7.56 against 7.62 nV/sqrt(Hz) at ss, 1.08 V,
85 C. 15 um gave the lowest decision noise at tt (0.0333 dB, extracted) with
less of the RF gain.

The switches stay at 20 um. The RF part is the floor that the detector's
conversion gain cannot lower, and 20 um gives the lowest RF part at typical,
slow and ss, 1.08 V, 85 C. The baseband part falls with conversion gain (see
the Decision noise document, section Where the noise comes from).
