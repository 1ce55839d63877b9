Detector input estimate of the tuning testbench
===============================================

The tuning testbench has no mux and no detector, and stood their load in with
25 fF on each quadrature pin. The pin load testbench, which drives one pair
differentially at 8 GHz into the mux and detector, gave 61.3 fF at tt (52.4 fF
at slow and 63.3 fF at fast) with 1.1 kohm in parallel, for the 10 um mux
(extracted mux, schematic detector, tree of commit 72ebdd0). The estimate
dates from before the detector's 96 fF coupling cmim and its two-emitter input
pair.

The error did not reach the rows. An equal load on the four pins leaves the
Type-I balance almost where it is: with 25, 45 and 65 fF the balance code
moved by -0.012 codes at ff, rppd wcs, cmim bcs, 1.32 V, -20 C and by
-0.008 codes at ss, rppd bcs, cmim wcs, 1.08 V, 85 C (tuning testbench,
crossed corners). What moves the balance is the difference between the pair
that is read and the pair that is parked, which filter_ac measures with the
real mux and detector.

The testbench now carries 100 fF, the load with the 20 um mux (92 to 102 fF
over the locked corners).
