Logic flow
==========

The SAR (``logic/elliq_sar.sv``, top module ``elliq_sar``) is placed and routed
by the stock OpenROAD flow on the ihp-sg13g2 platform's sg13g2_stdcell library.
Its clock gates are instances of the kit's ``sg13g2_lgcp_1`` and reach the
netlist as that cell, while ``logic/sg13g2_lgcp_1.sv`` is read only by the
simulators. ``flow/run.sh`` runs the flow through routing and the final report
in ``build/flow``, then times the routed block at each corner alone and
estimates its power at typical from the activity of an RTL calibration. The
command testbench ``benches/flow.py`` (``make flow``, or ``signoff sim
signoff/elliq.toml flow``) runs the script and prints the figures below.

Configuration
-------------

``flow/config.mk`` is the flow's design configuration. The settings that
differ from the platform are:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - slow Liberty at 1.08 V and 125 C, fast at 1.32 V and -40 C, so that
       repair sees setup and hold at once
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35 %, 0.6
     - 170 um square die with the platform's 17.5 um ring margin
   * - ``MAKE_TRACKS``
     - ``flow/tracks.tcl``
     - Metal1 to Metal5 on the cells' 0.48 um by 0.42 um grid
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - layer adjustment of 0.3
   * - ``CTS_ARGS``
     - clusters of 8, buffers every 50 um, ``sg13g2_buf_4`` only,
       ``-no_insertion_delay``, ``-clk_nets step_clk``
     - see Clock tree
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.2 ns, 0.1 ns
     - the flow repairs with a nominal extraction, the check below widens it
   * - ``SYNTH_ARGS``
     - ``-nofsm``
     - registers keep their RTL encoding, so the RTL activity maps onto them
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - decap cells placed after routing break it

No file of the flow or the platform is copied into the repository. Every run
starts from an empty ``build/flow`` and uses one thread.

Constraints
-----------

``flow/elliq_sar.sdc`` defines the 100 MHz clock on ``clk`` with 0.1 ns of
uncertainty and 100 ps edges, and a 5 % derate on cells and nets (0.95 early,
1.05 late). The port budgets count from the clock edge at the pin, so the
clock tree's latency is part of them.

.. list-table::
   :header-rows: 1

   * - Port
     - Budget
     - Reason
   * - ``cmp``
     - valid 3.0 ns after the falling edge, held 0.5 ns
     - the strobe rises on the falling edge, and the registers decode the next
       tap select from ``cmp`` by the rising edge
   * - ``latch``, ``latch_b``
     - 1.8 ns after the falling edge
     - the strobe's share of the half period
   * - other outputs
     - 2 ns after the rising edge, 20 fF load
     - every switch drive settles early in its cycle, so that the track
       phases keep their length
   * - ``rst_n``
     - 2 ns to the synchroniser, no hold check
     - asynchronous to ``clk``, synchronised inside

The half period from the falling edge to the next rising edge is split into
1.8 ns for the strobe, 1.2 ns for the StrongARM and the SR latch, and 2 ns for
the ``cmp`` path. The comparator's share comes from the resolution testbench
at ss, 1.08 V and -20 C (schematic, 50 mV tone, seeded noise), with crossing
measures added to its deck: on the two 0.1 dB decisions the SR latch output
crossed half the supply 0.65 ns and 0.84 ns after the strobe crossed it. The
same deck at 85 C gave 0.74 ns on the decision that flipped the latch.

Clock tree
----------

The SAR runs on seven gated clocks, and only the cycle count sees every cycle.
The switch drives hold the phase of the decision (clear, track I, track Q,
compare), so they change only where a phase ends, and the count of the
cycles left in the phase marks that end. The search state changes only where
a decision ends or the rounding decision moves Q one code up, and each group
of eight tap selects only where a step can move the code into or out of it.

.. list-table::
   :header-rows: 1

   * - Clock
     - Gate, clock and enable
     - Registers
     - Rising edges in a calibration
   * - ``gclk``
     - ``clock_gate`` on ``clk``, open until done
     - ``count`` (3)
     - 78
   * - ``phase_clk``
     - ``phase_gate`` on ``gclk``, open where ``count`` is 0 and in reset
     - ``clear``, ``mux_i``, ``samp_i``, ``mux_q``, ``samp_q``, ``az``,
       ``latch_rise`` (falling edge), ``latch_fall``
     - 26
   * - ``step_clk``
     - ``step_gate`` on ``gclk``, open at the end of a compare cycle, where
       the rounding decision moves Q up, and in reset
     - ``reset_sync`` (2), ``decision`` (3), ``up``, ``code`` (5), ``done``
     - 9
   * - ``select_clk[0]`` to ``select_clk[3]``
     - ``select_gate`` on ``step_clk``, open for the group of eight that
       holds the code or either code that the step can give
     - ``taps`` (8 each), which drive ``sel_b``
     - 1, 7, 3 and 1

The edges are those of the activity testbench below, whose calibration
stays near code 15, and the two synchroniser cycles after the release of
rst_n are counted. In reset the phase and step gates are open, and a select
gate only where its group is not at its reset value yet. The complements of
the switch drives, the mode drives (type2, en) and ``compare`` are gates on
the registers, not registers of their own.

Only ``step_clk`` gets a tree, of ``sg13g2_buf_4`` with at most 8 loads a
buffer, as Liberty requires. Every other gate drives its 5 to 8 loads
directly, because a tree buffer on ``gclk`` would run on every cycle, and the
free-running clock reaches only the first clock gate, unbuffered from the
pin, because every buffer on it would keep running after done.

Timing check
------------

``flow/timing.tcl`` reads the routed block (``6_final.odb``), the OpenRCX
parasitics of the flow's final step and one Liberty corner in a session of its
own, with the SDC as written. The extraction is nominal, so the script widens
the net derate by the 11 % wire RC spread between the kit's corners (0.85
early, 1.17 late). The figure of a corner is the worse of its worst setup and
worst hold slack, which include the recovery, removal and clock gate enable
checks. ``check_setup`` reports nothing, and no pin breaks a slew,
capacitance or fanout limit at either corner.

``flow/routing.tcl`` counts signal nets of two or more pins without a wire,
and the flow's ``make drc`` checks the routed GDS with the platform's KLayout
deck. The violations figure is the sum of the detailed router's final DRC
count, the antenna violations of its last check, those unrouted nets and the
KLayout items. The deck's global density and coverage rules are left out of
it, because they hold for the whole chip after fill. The block breaks each of
them once (15 items) with no fill of its own, and breaks no width, space or
enclosure rule.

Results
-------

Every figure comes from the routed layout with the OpenRCX parasitics of the
flow, in one run of ``signoff sim signoff/elliq.toml flow`` on the tree of
commit 9d2bae5 (1.8 minutes in all).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Worst path
   * - ``flow.violations``
     - 0
     - 0
     -
   * - ``flow.slack_slow_ns``
     - at least 0
     - 0.177 ns
     - setup, a tap select register to its ``sel_b`` output through the
       step tree and a select gate
   * - ``flow.slack_fast_ns``
     - at least 0
     - 0.096 ns
     - hold, the switch drive ``mux_q`` to ``done``
   * - ``flow.power_cal_uw``
     - stretch
     - 122.8 uW
     -
   * - ``flow.power_done_uw``
     - stretch
     - 1.8 uW
     -

The block holds 423 cells, 55 of them registers and 7 clock gates, on
6604 um2 at 47 % utilisation.

Power and activity
------------------

The activity comes from ``flow/tb_activity.sv``, an Icarus testbench that
runs the RTL through a calibration as the circuit does. Reset is released
after 100 ns, and a comparator model answers every strobe 1.5 ns after it
rises, from the codes that the two holds tracked against a balance at code
15.2 (the typical balance), and keeps its answer until the next strobe like
the SR latch. The calibration ends at code 15. The testbench runs twice and
writes one VCD for each window: the calibration from reset release to done,
and 200 cycles after done with the clock gated.

``flow/power.tcl`` reads the routed block with the typical Liberty (1.2 V,
25 C) and the flow's parasitics, and each VCD with ``read_vcd``, which
annotates the ports and the internal nets that keep a scalar RTL name, among
them ``gclk``, ``phase_clk``, ``step_clk`` and the enables of their gates.
Synthesis keeps each register's name in its instance
(``code[3]$_DFF_PN0_``), but buffering renames its output net, so
``read_vcd`` cannot reach it. ``flow/activity.py`` therefore reads the same VCD
for every register bit, and the script sets each register output's
transition density and duty from it. OpenSTA propagates the rest.

.. list-table::
   :header-rows: 1

   * - Window
     - Registers
     - Combinational
     - Clock gates and tree
     - Total
   * - calibrating
     - 66.2 uW
     - 33.2 uW
     - 23.4 uW
     - 122.8 uW
   * - after done
     - 0.1 uW
     - 0.1 uW
     - 1.6 uW
     - 1.8 uW

By instance (``report_power -instances`` added by hand to a session of
``flow/power.tcl`` on the same run's files), a register clocked on every cycle
costs 6 to 9 uW while calibrating, almost all of it the clock pin's internal
power, and the three bits of the count take 22.8 uW. A register on
``phase_clk`` costs 2.3 to 2.7 uW, one on ``step_clk`` about 1 uW and a tap
select 0.2 to 0.7 uW. Of the 18.3 uW of the seven clock gates, ``clock_gate``
takes 7.1 uW, because it drives ``gclk`` without a buffer, and ``phase_gate``
4.9 uW. The buffers that placement, repair and hold fixing add take about
14 uW of the combinational figure. After done only the first clock gate's
clock pin and leakage remain.

The select clocks are bits of a vector, which ``read_vcd`` does not reach,
so OpenSTA estimates them from their gates' enables. It gives them 16 rising
edges in all where the testbench has 12. With the select clocks set from the
VCD instead, the routed block of commit 84238b3 read 126.7 uW while
calibrating against the bench's 130.3 uW, so the bench's figure is the
higher of the two.

Note that OpenSTA adds a pin's unconditional internal power group to its
state-dependent ones. The kit's registers carry both on ``CLK``, ``D`` and
``RESET_B``, with the unconditional group close to the average of the others,
so each register's clock pin counts about twice (1.6 uW and 1.8 uW from the
two states of a register, plus 3.1 uW from the unconditional group, in
OpenSTA's power debug print). The bench prints OpenSTA's figures as they are,
so the register figure is an upper bound.

Both goals are met with these figures. The calibration testbench with this
SAR in d_cosim (tt, 50 mV tone, commit 84238b3) read 4.343 mW while
calibrating and 145.0 uW after done, as the clean-clone sign-off run of
commit 3ac4651 did, and with 0.13 mW and 1.8 uW of logic that makes 4.47 mW
against 4.5 mW and 146.7 uW against 150 uW. The project's own target of
4.0 mW is not met, and the analog figure holds most of the gap, because the
detector chain takes 3.45 mA (noise testbench at tt) for its decision noise.

Power trials
------------

The first routed block read 684.6 uW while calibrating and 14.4 uW after
done, with every register on the gated clock and the synchroniser on the
free-running clock. The trials that brought it to 289.3 uW and 1.8 uW, with
the search state and the tap selects on a second gate and the cycle count,
the switch drives, the strobe pair and the synchroniser on ``gclk``, are
recorded in the design failure note Clock tree power after done. That SAR
had 15 registers clocked on every cycle, and they took most of its power.

The present SAR came from the trials below. Each figure is from the flow
testbench, on the tree named in the first column, and the after-done figure
was 1.8 uW in every trial.

.. list-table::
   :header-rows: 1

   * - Tree
     - SAR and flow
     - Calibrating
     - Slack slow, fast
   * - commit 58547c5
     - 15 registers on ``gclk``, the rest on one step gate
     - 289.3 uW
     - 0.202 ns, 0.120 ns
   * - uncommitted, on 58547c5
     - drives on ``phase_clk``, only the count on ``gclk``, tap selects in
       four gated groups, ``gclk`` still given a tree
     - 138.1 uW
     - 0.026 ns, 0.091 ns
   * - uncommitted, on 58547c5
     - no tree on ``gclk``, the code encoded from the tap selects,
       ``latch_fall`` on ``step_clk``
     - 108.0 uW
     - -0.686 ns, 0.098 ns
   * - uncommitted, on 58547c5
     - the code a register again
     - 128.5 uW
     - 0.162 ns, 0.098 ns
   * - uncommitted, on 58547c5
     - as above, with ``count[2:1]`` on a gate that opens where ``count[0]``
       is low
     - 126.4 uW
     - 0.147 ns, 0.113 ns
   * - commit 84238b3
     - the code a register, ``latch_fall`` on ``phase_clk``
     - 130.3 uW
     - 0.189 ns, 0.097 ns
   * - commit 9d2bae5
     - reset as the first clear phase, no idle state
     - 122.8 uW
     - 0.177 ns, 0.096 ns

The tree on ``gclk`` took 18.3 uW with five loads (see the design failure
note Buffers on the free-running gated clock), and the encoded code missed
its output budget (see Code encoded from the tap selects misses the output
budget). The gate for the upper bits of the count took 5.1 uW itself and
saved 3.3 uW on the two bits, so it was taken out. The rest of the 2.1 uW
between those two trials is in the buffers that placement and repair add,
which move by several microwatts from one netlist to the next. On
``step_clk``, ``latch_fall`` would change behind the step tree and end the
strobe about 0.4 ns after the switch drives change, so it is kept on
``phase_clk`` with the drives, for 1.8 uW.

Checks not made
---------------

The routed block gets no LVS here, because the flow's ``make lvs`` fails as
installed, and no metal fill, so its layer densities are left to the chip.
The parasitics are one nominal extraction, widened only through the net
derate. The activity of combinational nets and of the select clocks is
propagated by OpenSTA, not simulated.
