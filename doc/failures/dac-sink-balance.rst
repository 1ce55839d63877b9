Sink against feed at the sense node
===================================

The sink at the common-mode sense returns the current that the replica feed
and the string put in. With ten 8 um by 4 um units against sixteen PMOS feed
units, the sink took 20 uA more than the feed at typical, so the sense node sat
25 mV below the ports' common mode, 263 mV at the slow corner and 284 mV at
the fast one (operating point, schematic). The difference follows the two
mirrors apart over the corners and moved the balance by several codes. The
sink is now sized to the replica and string currents together (nine units
against ten feed units of 8.8 uA and 3.3 uA of string), and the sense node
stays between 4.9 mV below and 10.7 mV above the ports' common mode at the
locked and crossed corners.
