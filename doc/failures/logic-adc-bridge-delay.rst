adc_bridge adds 1 ns to every logic input
=========================================

In the first d_cosim run the latch strobe rose 1.2 ns after the falling clock edge and
done 1.2 ns after its rising edge. The XSPICE ``adc_bridge`` has a default rise and fall
delay of 1 ns, on top of the d_cosim output delay and the ``dac_bridge`` edges.

The input bridge model now sets ``rise_delay=10p fall_delay=10p``, which leaves about
0.2 ns from a clock edge to the 0.6 V crossing of a logic output.
