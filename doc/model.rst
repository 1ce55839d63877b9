Real-number model
=================

The model ``elliq_model`` (``model/elliq_model.sv``) is a real-number
SystemVerilog description of the analog half of the calibration loop, wrapped
around the SAR RTL itself (``logic/elliq_sar.sv``, instance ``sar``). The SAR
runs its own search with its own schedule, and the model answers each strobe
from tables and figures that short block runs extract at the same corner as
the transistor run that it is compared with. The model runs in
Verilator 5 with ``--binary --timing`` (Icarus does not take its parameter
reader) and takes a few milliseconds a run.

Equations
---------

The DAC drives the tuning gate toward the tap of the code that the SAR
drives (gate below). The real gate (gate_start at the start of each clock
period) relaxes toward it with one time constant, and the detector sees its
average over the period (gate_read)::

    gate = taps_v[code]
    gate_read = gate + (gate_start - gate) * (gate_tau_s / clock_period_s) * (1 - exp(-clock_period_s / gate_tau_s))
    gate_start <- gate + (gate_start - gate) * exp(-clock_period_s / gate_tau_s)     at each clock edge

The gate has settled while rst_n is low. The settling matters most in the
rounding decision, whose Q phase starts with the step from c to c + 1, so Q
is read partly at c and the decision leans toward c + 1 by about a hundredth
of a dB. Where the balance lies within that of the middle of two codes, a
model with an instant gate ends one code below the transistors (see the
design failure note Model rounding without the gate's settling).

With the mux on I, the detector sees the pair amplitude of the Type-I filter
as the loop reads it, and likewise for Q::

    pair = tone_v * 10^(i_db(gate_read) / 20)      mux_i high
    pair = tone_v * 10^(q_db(gate_read) / 20)      mux_q high

The detector is linear about the pair level of the tone at balance::

    detector = detector_level_v + detector_gain * (pair - pair_level_v)

Each hold is cleared to 0 V while clear is high, and integrates the detector
output over every clock period in which its select is high::

    hold += (detector - hold) * (1 - exp(-clock_period_s / hold_tau_s))

On the rising edge of the latch strobe the comparator output becomes::

    cmp = (hold_i + hold_offset_i_v) - (hold_q + hold_offset_q_v)
          + comparator_offset_v + noise_v * n  >  0

for every decision, whether its phases are 7 cycles or 4 cycles long. The
4-cycle decisions once took offsets of their own, because the holds kept the
detector output's history (see the design failure note Offset of the 4-cycle
decisions missed by the model). Since the holds are cleared onto the level
follower, a 4-cycle decision at balance reads within 0.02 dB of the pair
(row readout_offset_short) as a 7-cycle one does (row readout_offset), and
the model lost them. The transistors clear their holds onto a
follower copy of the detector output rather than to 0 V. Both holds start
from that level, so it drops out of their difference, and the model's holds
start from 0 V. Here n is a standard normal draw, present only when noise_on is 1, taken from
a seeded xorshift generator and Box-Muller, so a seed always gives the same
draws. A high output means I above Q and lowers the code. After done
the model reports the Type-I imbalance ``i_db(gate) - q_db(gate)`` and the
Type-II image rejection ``irr_db(gate)`` at the final code's tap. Every table is
interpolated linearly in the gate voltage and held flat beyond its ends.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 100 MHz clock of the SAR
   * - rst_n
     - input
     - low resets, release starts calibration
   * - done
     - output
     - from the SAR, high once the final code is held
   * - code[4:0]
     - output
     - from the SAR, the code that drives the DAC
   * - cmp
     - output
     - comparator output into the SAR

The parameter file is named by the plusarg ``+params=FILE`` and read at time
zero. The model stops with ``$fatal`` when the plusarg is missing, the file
cannot be opened, or an entry is missing, repeated, unknown, unreadable or out
of range. Internal reals that a testbench can read hierarchically are
``gate``, ``gate_start``, ``gate_read``, ``hold_i``, ``hold_q``, ``decision_v``, ``imbalance_db``, ``irr_db``
and the integer ``decisions``. ``model/elliq_model_run.sv`` is the run top
that the benches use. It releases reset at 102 ns and prints ``model_code``,
``model_done_us``, ``model_gate_v``, ``model_imbalance_db``, ``model_irr_db``
and ``model_decisions``.

Parameter file
--------------

``model/params.py`` is the only writer and reader of the file:
``write(path, params)`` checks a mapping with every field below and writes it,
``read(path)`` returns it and raises ``ParameterError`` on any fault, and
``synthetic(balance_code)`` gives a parameter set with the Type-I balance
placed at any code, with round values near those of the circuit, for logic
testbenches. ``model/run.py`` builds the model (``build(folder)``, or the
shared ``build/model/elliq_model`` of ``make model`` through
``binary(folder)``) and runs it on one file (``run(program, path)``).

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
     - Source
   * - tone_v
     - open-circuit differential peak of the 100 ohm tone source
     - the bench's tone
   * - clock_period_s
     - one integration step of the holds
     - 10 ns
   * - taps_v (32)
     - tuning gate voltage at each code
     - one operating point of the DAC on its loads, every tap printed
   * - gate_v, i_db, q_db
     - Type-I \|I\| with mux_i on and \|Q\| with mux_q on, dB re the tone, at each tap
     - the calibration bench's AC code sweep
   * - irr_gate_v, irr_db
     - Type-II image rejection, quadrature input, at the taps of the codes within six of the balance (irr_gate_v may be left out, and irr_db then shares gate_v)
     - AC through the DAC, one code at a time
   * - pair_level_v
     - pair amplitude at the balance
     - the code sweep, interpolated at its zero crossing
   * - detector_level_v, detector_gain
     - detector output and its slope against pair amplitude
     - readout transient, averaged output of each settled phase
   * - hold_tau_s
     - time constant of each hold
     - readout transient, I hold of its first decision 40 ns into its phase against its end
   * - gate_tau_s
     - time constant of the tuning gate after a one-code step, 0 for a gate that follows at once
     - transient of the DAC on the filter, mux and detector from the code nearest the balance to the next one up, without the tone. The gate's average over each of the seven clock periods after the step, weighted as a hold integrating through hold_tau_s weights them, is matched by the model's gate
   * - hold_offset_i_v, hold_offset_q_v
     - each hold at the strobe, less the ideal integral of the settled output
     - readout transient
   * - comparator_offset_v
     - residual offset after auto-zero, referred to hold_i - hold_q
     - readout transient, latch inputs through the preamp gain
   * - noise_v
     - one sigma of the decision noise in hold_i - hold_q
     - ``noise.estimate_from`` (the noise testbench's .noise deck) with the readout's hold time constant and signal
   * - noise_on, seed
     - noise switch and seed of the draws
     - 0 in the comparison, 1 and the draw's number in the yield testbench

The readout transient (``model/extract.py``) runs the bias cell, mux,
detector, holds and comparator, joined as in the top cell, from Thevenin
sources with the mixer loads, at the pair level of the tone at balance, with
the controls driven through 100 ohm with 100 ps edges, at a 10 ps step. It
starts from an operating point without the tone, so its first decision, at
balance with 7-cycle phases, clears the holds onto a level that still lags the
detector output. That decision gives the hold time constant from the I hold's
step and nothing else (see the design failure note Readout and noise
testbenches read right after the start). Two decisions near balance with
7-cycle phases follow, Q 0.1 dB above I and then I 0.1 dB above Q. They give
the detector gain, the preamp gain from hold difference to latch inputs, and
each offset. The transient lasts 480 ns. The model readout testbench adds
two decisions with 4-cycle phases and equal I and Q, and reads the offset of
the second, because in the search every 4-cycle decision but the first
follows a 4-cycle one. The decision noise is an estimate from ``.noise``,
because ngspice devices are silent in a transient.

Comparison with the transistors
-------------------------------

The calibration bench (``benches/calibration.py``) runs the whole circuit on
transistors, then extracts the parameters at the same corner and tone, writes
``model.params`` in its run folder, runs the model and prints the model's
figures beside the transistors'. The transistor transient is noiseless, so the
model runs there with its noise off. A failed extraction, build or model run
stops the bench with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - model_code
     - the model's final code
   * - model_code_error
     - \|model_code - final_code\|, limit 1 code
   * - model_imbalance_db, imbalance_signed_db
     - Type-I imbalance at the final code, of the model (AC table) and of the transistors (transient)
   * - model_imbalance_error_db
     - \|model_imbalance_db - imbalance_signed_db\|, limit 0.1 dB
   * - model_pair_mv, model_detector_gain, model_hold_tau_ns, model_gate_tau_ns, model_hold_offset_uv, model_comparator_offset_uv, model_noise_uv, model_noise_db
     - the extracted parameters, each hold offset as hold_i less hold_q

The signed imbalances are compared, so a model that ends one code away on the
other side of the balance is not hidden by taking magnitudes.

Results from the clean-clone CI run of commit cce846a (extracted filter and
mux, the other blocks schematic). The model's 4-cycle decisions take the
7-cycle offsets, and its gate time constant is 8.0, 11.1 and 5.2 ns at tt,
slow and fast.

.. list-table::
   :header-rows: 1

   * - Corner, tone
     - Final code, transistors (AC balance code)
     - Final code, model
     - Type-I imbalance, transistors
     - Type-I imbalance, model
     - Imbalance error
   * - tt, 50 mV
     - 16 (16)
     - 16
     - -0.030 dB
     - -0.021 dB
     - 0.009 dB
   * - slow, 50 mV
     - 24 (24)
     - 24
     - 0.085 dB
     - 0.083 dB
     - 0.002 dB
   * - fast, 50 mV
     - 9 (9)
     - 9
     - 0.037 dB
     - 0.051 dB
     - 0.013 dB
   * - tt, 100 mV
     - 16 (16)
     - 16
     - -0.044 dB
     - -0.021 dB
     - 0.023 dB
   * - slow, 100 mV
     - 24 (24)
     - 24
     - 0.104 dB
     - 0.083 dB
     - 0.021 dB
   * - fast, 100 mV
     - 9 (9)
     - 9
     - 0.011 dB
     - 0.051 dB
     - 0.040 dB

The model's Type-II image rejection at its final code is the transistors' own
in every run, because the two share the code and the model reads the AC table
through the DAC. Done rises at 0.773 us in the model and 0.775 us on
transistors. The extracted parameters of the clean-clone CI run of commit
0b9eb05, before the gate time constant, were:

.. list-table::
   :header-rows: 1

   * - Corner, tone
     - Pair level
     - Detector gain
     - Hold time constant
     - Hold offset, I less Q
     - Comparator offset
     - Decision noise, one sigma
   * - tt, 50 mV
     - 7.85 mV
     - 32.2 V/V
     - 56.4 ns
     - 113 uV
     - -3.9 uV
     - 505 uV (0.024 dB)
   * - slow, 50 mV
     - 6.47 mV
     - 17.5 V/V
     - 70.1 ns
     - 52 uV
     - -2.5 uV
     - 322 uV (0.039 dB)
   * - fast, 50 mV
     - 8.20 mV
     - 39.7 V/V
     - 47.1 ns
     - 128 uV
     - -4.6 uV
     - 668 uV (0.023 dB)
   * - tt, 100 mV
     - 15.70 mV
     - 24.3 V/V
     - 52.1 ns
     - 132 uV
     - -11.2 uV
     - 431 uV (0.013 dB)
   * - slow, 100 mV
     - 12.94 mV
     - 27.2 V/V
     - 63.6 ns
     - 28 uV
     - 15.8 uV
     - 437 uV (0.016 dB)
   * - fast, 100 mV
     - 16.40 mV
     - 20.3 V/V
     - 42.2 ns
     - 79 uV
     - -8.9 uV
     - 448 uV (0.014 dB)

While the holds were cleared to ground, three ways of taking the hold
offsets were run at fast and slow with the 50 mV tone (the design failure notes Offset of the 4-cycle decisions missed
by the model and Short offset read after a 7-cycle decision):

.. list-table::
   :header-rows: 1

   * - Hold offsets of the 4-cycle decisions
     - fast, 50 mV
     - slow, 50 mV
   * - the 7-cycle ones (commit 04e28fe, clean-clone sign-off run)
     - code 9 against 8, 0.145 dB
     - code 23, 0.002 dB
   * - one 4-cycle decision at balance after the 7-cycle ones (commit 1481dc1)
     - code 8, 0.012 dB
     - code 22 against 23, 0.174 dB
   * - the second of two 4-cycle decisions at balance (commit 6e34b56)
     - code 8, 0.012 dB
     - code 23, 0.002 dB

With the first of these the transistors' second decision at fast (code 8,
-0.108 dB) read +0.61 mV toward I and the model's went the other way.

The 4-cycle offset was then large against the hold difference that 0.1 dB gives
after 4 cycles (2.0 mV at tt, 1.8 mV at fast and 1.1 mV at slow in the model),
so with the 50 mV tone the first four decisions lean toward I by 0.14 to 0.25
dB. The last SAR decision and the rounding decision have 7-cycle phases and
carry little of it, which is why the transistors still end within one code of
the balance. The model gives the 4-cycle decisions the 7-cycle detector gain
times the hold's settled fraction. The transistors' 4-cycle decisions at fast
(codes 4, 6 and 8 of the search) change by 16.4 and 17.1 mV per dB between
them, against the model's 18.0 mV at the AC imbalances of those codes. A
readout pair of 4-cycle decisions 0.1 dB either side of balance changes by
only 11.2 mV per dB, so the model does not take its gain from such a pair.

The extraction took 96 s at fast and 135 s at slow (taps 1 to 2 s, Type-II
table 3 and 35 s, readout transient 91 and 88 s, .noise 1 and 10 s), besides
the 9 s code sweep that the bench ran before. The two 4-cycle decisions that
the readout then carried added about 30 s to its transient, and the
extraction no longer runs them. The Type-II table is taken through the
DAC, whose operating points cost about 0.3 s a code at tt and 2.3 s at the
slow corner, where most of them fall back to a transient operating point. It
therefore spans the 13 codes about the balance.

Yield
-----

The yield testbench (``benches/yield.py``, signoff/elliq.toml bench yield, at
tt and the 50 mV tone) extracts the nominal parameters as the calibration
bench does, and the spreads from seeded mismatch runs of the same blocks. A
mismatch run uses the corner's header with the mos, res, cap and hbt sections
switched to their mismatch variants and its own ``.option seed``.

.. list-table::
   :header-rows: 1

   * - Spread
     - Block runs
     - How it enters a draw
   * - tap offset and tilt
     - DAC operating point, seeds 1 to 10, a line fitted to each tap deviation
     - every tap moves by a normal offset and a normal tilt from code 0 to 31
   * - filter balance shift
     - Type-I pairs at 13 gate voltages about the balance with the mux in each state, seeds 1 to 10
     - every filter table moves along the gate by a normal shift
   * - filter mismatch term m
     - Type-II image rejection at each sample's own balance, against the nominal
     - two normal parts of m add m^2/4 to the Type-II error power
   * - hold offset, comparator offset
     - one readout decision, seeds 1 to 3, against the first decision of the nominal readout
     - normal offsets added to hold_offset_i_v and comparator_offset_v
   * - decision noise
     - the nominal .noise estimate
     - noise_on, with the draw's number as seed

Each spread is the root mean square of the samples' deviations from the
nominal. The testbench then runs 200 model draws from a fixed generator seed
and prints the share that reaches 35 dB of Type-II image rejection at the
final code (``pass_pct``), with the spreads it used.

Results from ``signoff sim signoff/elliq.toml yield --corner tt -j 1`` on
commit f7738d8 (extracted filter and mux, the other blocks schematic), 3.8
CPU minutes. Before the short offsets (commit 238719a) the worst and median
draws reached 40.8 and 47.5 dB, and the final codes had a mean of 15.75:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - draws reaching 35 dB (stretch row model_yield, at least 95 %)
     - 100 %
   * - worst and median image rejection of the draws
     - 36.4 dB, 46.4 dB
   * - final code of the draws, mean and sigma
     - 15.52, 2.39 codes
   * - tap offset and tilt, one sigma
     - 5.05 mV, 0.80 mV
   * - filter balance shift, one sigma
     - 0.98 mV (0.42 codes)
   * - filter mismatch term m, one sigma of each part
     - 0.0015
   * - worst image rejection of a filter sample at its own balance
     - 50.2 dB
   * - hold offset and comparator offset, one sigma
     - 591 uV, 119 uV
   * - decision noise, one sigma
     - 733 uV, against 2517 uV of hold difference for 0.1 dB
   * - nominal parameters alone, noiseless
     - code 16, -0.023 dB, 50.1 dB

The tap offset carries most of the code spread. The loop follows it, so it
costs no image rejection. The ten DAC samples give 2.2 codes of spread from
the taps alone, against 1.58 codes over the 20 samples of the tuning
testbench's code_spread row in the clean-clone sign-off run of commit
2942c4f. The image rejection that the draws lose against the nominal 50.1 dB
comes from final codes away from the balance, through the step, the hold and
comparator offsets and the decision noise. The worst draw is 4.4 dB lower
than before the short offsets, which make the 4-cycle decisions lean toward I
as the circuit's do.

The readout samples do not see the StrongARM latch's own offset, which
reaches the decision divided by the preamp gain (about 20). The 4-cycle
decisions take the hold mismatch and the noise of the 7-cycle ones.

Readout testbench and planted fault
-----------------------------------

The model readout testbench (``benches/model_readout.py``, bench
model_readout) runs the readout transient alone at the lowest pair level
(0.155 of the tone) in about two minutes, and prints the extracted readout
parameters with ``offset_db`` and ``offset_short_db``, the whole offsets of the
7-cycle and the 4-cycle decisions referred to the pair (see Decision noise,
Readout offset). Its project rows readout_offset and readout_offset_short hold
them under 0.02 dB.

The planted fault ``tests/faults/hold_dummy_size.patch`` draws the Q hold's
NMOS charge dummy at the switch's full size, as if copied from the switch
line, so hold_q takes back twice its share of the channel charge. Its
[[fault]] entry names the hold offset testbench's row hold_offset (see
Decision noise, Readout offset). The model readout testbench sees it too, in
runs with and without the patch applied to a copy of the tree (``signoff sim signoff/elliq.toml model_readout`` on
commit 96060f7, schematic blocks and extracted mux):

.. list-table::
   :header-rows: 1

   * - Figure
     - Without, tt, slow, fast
     - With the fault, tt, slow, fast
   * - 7-cycle offset, referred to the pair (row readout_offset, at most 0.02 dB)
     - 0.009, 0.025, 0.002 dB
     - 0.182, 0.164, 0.332 dB
   * - 4-cycle offset, referred to the pair (row readout_offset_short, at most 0.02 dB)
     - 0.001, 0.030, 0.013 dB
     - 0.175, 0.169, 0.323 dB
   * - hold_i less hold_q, 7-cycle decisions
     - -167, -388, -27 uV
     - -3269, -2530, -4563 uV
   * - 0.1 dB decisions right
     - 2, 2, 2
     - 1, 1, 1

At slow the offsets without the fault were then the drawn mux's path
difference (see the design failure note Readout offset at slow from the drawn
mux).

The yield testbench was last run with the fault on commit 238719a, while the
holds were still cleared to ground (``signoff sim signoff/elliq.toml yield
--corner tt``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Without
     - With the fault
   * - hold_offset_q_v of the model
     - 41.24 mV
     - 44.76 mV
   * - model's final code, noiseless
     - 16
     - 17
   * - model's Type-I imbalance at its final code
     - -0.023 dB
     - 0.129 dB
   * - model's image rejection at its final code
     - 50.1 dB
     - 44.3 dB
   * - worst and median image rejection of 200 draws
     - 40.8 dB, 47.5 dB
     - 37.6 dB, 45.0 dB
   * - draws reaching 35 dB
     - 100 %
     - 100 %

Use
---

``make model`` builds ``build/model/elliq_model``, which the benches use when
it is newer than every source, and otherwise each bench builds its own copy in
its run folder in about 9 s. A parameter file is run with::

    build/model/elliq_model +params=model.params

``tests/test_model.py`` checks the parameter file written and read back, a
large hold offset on either hold and in either sign turning every decision
and sending the search to the end of the range, the readout schedule with 4-cycle phases, the
interpolation between two table points against its known answer on the shared
grid and on a Type-II grid of its own, the search ending within one code of a
balance placed at five codes, a comparator offset moving the code its own way
in both signs, repeatable seeded noise, the mismatch header, and that a
missing, truncated, unreadable, incomplete or unsorted file, or a Type-II grid
of the wrong length, stops both the reader and the model.

In a whole sign-off run the model adds the extraction in each of the six
calibration runs (95 to 135 s before the readout gained its settling
decision), the yield testbench (8.5 CPU minutes at tt) and the readout
testbench at three corners and again under its fault (3.2 CPU minutes each at
tt, against about 1.1 minutes while it ran two decisions). Those figures are
from commit 186d280 on this machine.
