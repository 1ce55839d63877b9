Logic bench
===========

The SAR RTL (``logic/elliq_sar.sv`` with the clock-gate model
``logic/sg13g2_lgcp_1.sv``) is checked by the command bench ``logic`` of
signoff/elliq.toml. It runs two simulations of those very files and prints
two figures, which the specification's rows hold to zero:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Simulation
   * - ``logic.failures``
     - logic_bench
     - Verilator, ``logic/tb_elliq_model.sv`` around the real-number model
   * - ``logic.unknown_outputs``
     - logic_reset
     - Icarus Verilog, ``logic/tb_elliq_reset.sv`` around the SAR alone

The bench also prints ``logic.checks``, the number of cases it ran. Neither
simulation depends on a process corner, so the bench has ``no_corners`` and
its rows stand at tt.

Model testbench
---------------

Each case is one run of the Verilator binary, with its own parameter file
written by ``params.synthetic`` of the model. That file places the Type-I
balance at the case's code, with taps 10 mV a code, 0.15 dB of imbalance a
code and no noise, so the expected code is known exactly. The model's
comparator then decides every step of the search.

Every run is checked edge by edge from the release of rst_n against the
sequence of the architecture:

- code 16, clear, mux_i and az high and every other control low while
  rst_n is low and through the two synchroniser cycles;
- in each decision, the clear cycles (1, 3, 2, 1, 1, 1), then I and Q
  tracked for 4 cycles each in the first four decisions and 7 in the last
  two, then one compare cycle with the latch strobe at its falling edge;
- each new code set from the comparator's last decision, and the rounding
  decision tracking Q at c + 1, or at 31 when c = 31;
- done at the 78th rising edge after the release and within 0.8 us, with the
  code that the decisions give;
- for 20 cycles after done, no edge of the gated clock and no change of any
  SAR output or state register;
- at every checked edge, each ``_b`` output the complement of its
  signal, type2 equal to done, en its complement, and sel_b low at the code's
  tap alone.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Drive
     - Expected code
     - Checks in addition
   * - balance_00 to balance_31
     - balance at each code
     - that code
     - the search over the whole range
   * - rounding_down_12_4, rounding_up_12_6, rounding_up_30_6
     - balance at 12.4, 12.6, 30.6
     - 12, 13, 31
     - the rounding decision both ways
   * - balance_below_range, balance_above_range
     - balance at -3 and 34
     - 0, 31
     - the ends, and rounding at c = 31 with no wrap to 0
   * - comparator_held_high, comparator_held_low
     - the model's comparator output forced high or low
     - 0, 31
     - every decision down, or every decision up with c = 31 at rounding
   * - reset_in_third_decision
     - rst_n low 3.7 ns after the 30th edge, for 10 cycles
     - 21
     - reset values 1 ns after the fall, then a whole new search from 16
       with done low until it ends
   * - reset_in_rounding_decision
     - rst_n low 3.7 ns after the 75th edge, for 10 cycles
     - 9
     - as above, with the abort three edges before done
   * - reset_after_done
     - a second reset and calibration after done
     - 5
     - the gated clock reopened by rst_n
   * - clock_gated_after_done
     - 1000 cycles after done
     - 26
     - no gated clock edge and no register change over the long wait

A case that fails is printed as a miss with its name and first errors, and
counts once in ``logic.failures``. Its whole log stays in the run folder
(``case_CASE.log``).

Note that Verilator is a two-state simulator. A reset that is low from time
zero makes no edge there, and the registers take their reset values at the
first rising clock edge, so the first reset of a run is judged only at its
end. The reset test covers the first nanoseconds.

Reset test
----------

The reset test drives rst_n low at time zero, releases it after 10 cycles
and lets the SAR calibrate to done. It then asserts rst_n twice more away
from the clock edges, 3.3 ns after an edge while done is high and 7.1 ns
after an edge in the middle of the next search, and ends 50 cycles after the
last done. A fixed pseudo-random sequence stands in for the comparator. All
54 output bits are sampled every 0.5 ns from time zero, and
``logic.unknown_outputs`` is the number of bits that were x or z at any
sample. Each such bit is printed with the time it was first unknown. The test
must see done rise twice, or the bench fails.

rst_n is driven low by a process at time zero and not by its declaration,
because a declared value makes no edge for the asynchronous reset and would
leave every output unknown until the first clock edge (see the design
failure note Reset held from time zero leaves the SAR unknown in
simulation).

Failures of the bench itself
----------------------------

A missing tool, a build error, a run that exits non-zero or is cut off, a
log line that the bench cannot read, a case with no verdict or a reset test
that does not reach done twice makes the bench exit non-zero without the
figure concerned, so its row fails. The tests in ``tests/test_logic_bench.py``
cover the reading and counting.

Planted fault
-------------

``tests/faults/sar_track_length.patch`` turns the track-length compare of the
SAR (``track_length``, which sets the count loaded at the start of each track
phase) from ``>=`` into ``>``, so the last SAR decision tracks I and Q for 4
cycles instead of 7. It is listed in signoff/elliq.toml against the row
logic_bench. On a copy of the tree of commit 84238b3 with the patch applied
by ``patch -p1``, ``signoff sim signoff/elliq.toml logic`` printed 43
failures of 43 checks, each at the fifth cycle of decision 4, where Q starts
3 cycles early.

Results
-------

``signoff sim signoff/elliq.toml logic`` on commit 84238b3 gave the figures
below. Its SAR clocks the switch drives, the search state and the tap selects
through gates that open only where they change (see the Logic flow
document). The figures come from RTL simulation of the SAR and the
real-number model, not from a schematic or a layout. The clean-clone
sign-off run of commit 91dff48, whose SAR ran the cycle count and the switch
drives on every cycle, and that of commit cce846a, whose reset is the first
clear phase, gave the same three figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - ``logic.checks``
     - 43
     -
   * - ``logic.failures``
     - 0
     - at most 0
   * - ``logic.unknown_outputs``
     - 0 (5370 samples)
     - at most 0

The run took 26.0 s of CPU time, most of it in the Verilator build, while a
calibration ran beside it.

The same SAR ran the whole calibration on transistors in d_cosim once
(``signoff sim signoff/elliq.toml calibration --corner tt --at tone=0.05
--samples 0``, commit 84238b3). It ended on code 16, the AC balance code,
with done at 0.775 us, 0.031 dB of residual Type-I imbalance and 50.1 dB of
Type-II image rejection, as in the clean-clone sign-off run of commit
3ac4651. The model ended on the same code, with its residual 0.008 dB from
the transistors'.

``make logic-test`` still runs the older Icarus testbench of the SAR
(``logic/tb_elliq_sar.sv``) with a stand-in comparator, outside sign-off. On
commit 84238b3 it passed all 19 of its cases.
