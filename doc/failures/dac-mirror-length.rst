Feed mirror of another length
=============================

To cut the mismatch of the replica feed, its NMOS mirror was drawn 8 um by 8 um
against the 8 um by 4 um units of the reference diode. The code spread over
20 mismatch samples at typical fell from 1.50 to 1.09 codes, but the mirror
ratio then fell with temperature, the replica current no longer rose with it,
and the crossings spread from code -1 to beyond 31 (tuning testbench,
schematic, 64 crossings). The feed mirror is two 4 um by 4 um instances of the
reference length, whose ratio rises with temperature and keeps the
hot and cold crossings within 26 codes.
