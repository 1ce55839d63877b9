Mirrored string current
=======================

A string fed from vdd through a PMOS mirror of the ibias pin current was
sized with the bias block's reference diode (2 um by 1 um), an NMOS mirror of
the same size and a 4 um by 1 um PMOS pair. Over 40 mismatch samples at the
typical corner the string current spread by 3.6 % sigma (run mirror_mc,
schematic). The balance code moves by about 1.1 codes per percent of string
current, so the mirror alone would spread the code by about 4 codes sigma. At
the slow corner (1.08 V, -20 C) the top tap sits near 1.0 V and leaves the
PMOS output 80 mV, where it delivers 9.2 uA instead of 19 uA (run mirror_hr).
The string is fed by the pin current itself instead, through its top tap.
