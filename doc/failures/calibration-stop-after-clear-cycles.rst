Calibration transient too short for the clear cycles
====================================================

The clear cycle before every decision moves done from 0.685 to 0.745 us after
reset release. The calibration testbench stops its transient at 770 ns, 20 ns
of reset plus 750 ns, and needs 10 ns of settling and 5 ns of margin after done
to measure the power after done, so its first run with the clear cycles failed
with "too little time after done to measure its power" after the whole
transient had run (tt, 50 mV tone). Its Type-I transient at the final code
then failed as well, because the detector instance in the filter testbench
still had the port list without ``level``.

The calibration testbench needs a stop time of at least 0.83 us, and the
filter testbench's detector instance needs the ``level`` node between
``det_out`` and ``idet``. The whole calibration recorded in the Decision noise
document was run once with both changes made in temporary copies of the two
scripts.
