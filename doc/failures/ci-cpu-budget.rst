CI over its CPU budget
======================

CI must stay within 200 CPU minutes on the clean clone, so that a machine 2.6
times slower still finishes within 120 minutes. The clean-clone run of commit
0b9eb05 took 275 CPU minutes (user and system time of ``.ci/run``, 42
minutes on 8 cores), against 173 on commit 3ac4651. The run of commit
067340b, with the open-mixer testbench at eleven corners and the model's
gate step added, took 268 CPU minutes and 41 minutes on 8 cores. The run of
commit cce846a, with the power-up testbench added (two 2.1 us transients at
tt in one run, 15.2 minutes), took 324 CPU minutes and 55 minutes. Its six
calibrations took 121 minutes run together against 95 in the run of
067340b, although the transient differs only in the holds cleared during
its 100 ns reset, and one calibration at tt took 14.5 CPU minutes beside two
other runs on the same tree. The power-up testbench starts after the
resolution runs, because signoff takes the testbenches in the order of their
rows, and runs its two orders one after the other, so it ran alone for the
last ten minutes.

The clean-clone run of commit 0a3074a, on the same tree as commit cce846a
but on a slower machine, failed. Its testbench runs took 623 minutes against
331, between 1.8 and 2.7 times as long each, and the whole run took 593 CPU
minutes and 107 minutes on 8 cores. Four of the six calibrations, the
power-up testbench and the yield testbench passed their time-outs of 40, 30
and 15 minutes, and the model readout at the crossings took 7.9 of its 10
minutes. The time-outs had been set at 1.5 to 2 times the runs of the faster
machine. They are now at least 2.4 times the longest run of the slower one, and
the power-up testbench runs each order as a run of its own, so that its two
orders run side by side at the end of the sign-off. The clean-clone run of
commit 24636fb on the slower machine then passed with 656 CPU minutes and 96
minutes on 8 cores, the six calibrations taking 225 minutes together, the 26
resolution runs 237 and the two power-up runs 37. A machine 2.6 times slower
than the faster one, about 1.3 times slower than this one, would take about
125 minutes, so the 120-minute bound is not met on every machine either.

Most of the rise is in testbenches whose rows are locked or were added for
the hot low-supply points. The calibration testbench runs six times, and its
runs in this CI took 100 minutes run together. Beside two other calibrations,
it took 15.8 CPU minutes at tt on the tree of commit 03a27c0, 15.2 with
the comparator's twelve keepers taken out and 15.9 with 12 kohm integrating
resistors, so neither costs it anything, and the same testbench took 13.9 on
the tree of commit 43802ba and 18.2 on the tree of commit 772f496 at other
hours. Per-run figures on this machine therefore move by a quarter with its
load. The resolution testbench, 26 runs, and the model readout testbench, now
about 2.6 CPU minutes a run against about 1 before the level follower, grew
with the chain, and the hot low-supply points add four noise and four model
readout runs.

Three cuts were tried. The planted hold dummy fault moved from the model
readout testbench, which it ran six times, to the hold offset testbench,
which catches it in seconds. A 10 ps step for the calibration transient
reads within 0.0003 dB of 6 ps in the step check but took as long, and
ngspice's KLU solver ran the noise testbench's transient no faster and
failed its .noise analysis. Neither was kept. The next step is a measurement of
every testbench's CPU time alone on an idle machine, and then cuts in the
largest, the calibration and resolution testbenches.
