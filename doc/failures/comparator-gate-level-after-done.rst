Comparator gate level charging after done
=========================================

The replica that sets the preamp's gate level takes 5 uA from vdd through
59 kohm and a PMOS diode into an NMOS sink, with 1 pF on the gate level. After
done the sink turns off with the comparator's bias, and the 1 pF then charged
through the resistor and the diode for several hundred nanoseconds. The
calibration testbench averages the power after done from 30 ns after done to
the end of its run, and read 150.7 uW at tt against 150 uW (the analog row),
152.5 uW with the routed logic (clean-clone CI run of commit 7f39697). A
bias-cell, samplehold and comparator transient showed the same tail: 10.9 uW
30 ns after the bias turned off and 5.1 uW 80 ns after.

A PMOS switch in series with the 59 kohm, gated by the comparator's bias
diode, now opens the feed when the bias cell clamps that diode to vdd after
done. During calibration it carries the 5 uA in triode with a few tens of
millivolts across it. The calibration testbench at tt with the 50 mV tone
then reads 146.5 uW after done (schematic, tree of commit 772f496).
