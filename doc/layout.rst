Drawn core
==========

The filter with its mode switches and the mux are drawn by ``layout/core.py``,
a gdstk script that places and wires devices from the kit's PCell library
SG13_dev (nmos, rppd, cmim and ptap1). Each device variant is generated once,
in its own KLayout run of ``layout/pcell.py``, and written as GDS under
``build/layout/pcells``. ``make layout`` writes ``build/layout/filter.gds`` and
``build/layout/mux.gds``, which the core and elliq configurations simulate
after extraction. The pictures below come from the same GDS through KLayout's
layout view, with
``klayout -zz -rd gds=build/layout/filter.gds -rd png=doc/layout_filter.png -r layout/picture.py``
and the same for the mux (``KLAYOUT_PATH`` set to the kit's klayout folder).

Every net is routed the same way. A device pin is taken up from Metal1 to a
horizontal Metal2 track, and the track runs to a vertical Metal3 spine that
collects the net. The cmim plates come down through via stacks beside each
capacitor (a TopMetal1 tab over a Metal5 island for the top plate, a Metal5
tab for the bottom plate). Ports are labelled on their Metal3 spines.

.. figure:: layout_filter.png
   :width: 60%

   Filter, 72.9 um by 130.3 um. Mode switches at the bottom, then the triode
   array with the branch resistors in its row gaps, the 2x2 main cmim array
   with a dummy row above and below, the bypass cmims and the gate cmim.

Filter floorplan
----------------

The I branches (1 and 3) are routed on the left and the Q branches (2 and 4)
on the right, as mirror images about the vertical centre line. The port
spines of ip and in therefore leave the array at the same distance as those
of qp and qn, which keeps the I and Q routes to the mux equal.

.. list-table:: Filter rows, bottom to top
   :header-rows: 1

   * - Row
     - Content
   * - mode switches
     - sa1, ka1, sa3, ka3, ka4, sa4, ka2, sa2 in one row, mirrored about the
       middle, with a substrate tie below
   * - triode array
     - 32 triode instances in 4 rows of 8, substrate ties above and below
   * - branch resistors
     - r1 and r2 in the gap above the first triode row, r3 and r4 above the
       third, each rppd crossing the spine of its own tap node
   * - main cmims
     - c1 and c2 in the second row, c3 and c4 in the third, dummy cmims in
       the first and fourth rows
   * - bypass and gate cmims
     - cb1 and cb2, then cb3 and cb4, then the gate decoupling cmim

Common-centroid triode array
----------------------------

Each branch has eight triode instances (w = 8 um, l = 0.13 um, ng = 2). They
are interleaved so that every branch has two instances in every row and its
instances balance about the centre column, which gives all four branches the
same centroid, the centre of the array. Rows 1 and 4 use one pattern and rows
2 and 3 its reverse.

.. list-table:: Branch of each triode instance, columns left to right
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - 4 (top)
     - 1
     - 3
     - 2
     - 4
     - 3
     - 1
     - 4
     - 2
   * - 3
     - 2
     - 4
     - 1
     - 3
     - 4
     - 2
     - 3
     - 1
   * - 2
     - 2
     - 4
     - 1
     - 3
     - 4
     - 2
     - 3
     - 1
   * - 1 (bottom)
     - 1
     - 3
     - 2
     - 4
     - 3
     - 1
     - 4
     - 2

The outer strips of each instance carry the port and the shared middle strip
carries the tap node between triode and rppd. The ports are tracked over the
devices, 0.9 um apart, while each tap strip is extended below the device to
its own track under the row, so no tap track runs beside a port track. Every
row turns both track orders by one place, so each net takes each track height
once. The gate is one poly bar with contacts across the top of each row.

Mux
---

.. figure:: layout_mux.png
   :width: 40%

   Mux, 26.3 um by 21.4 um. Rows from the bottom: det_p, dum_p, dum_n, det_n.

The eight switches (w = 20 um, l = 0.13 um, ng = 8) form four rows, one for
each output. Every row holds the I-side switch on the left and the Q-side
switch on the right, with the output track between them and its spine in the
middle. The rows of det_p and dum_p (and of det_n and dum_n) draw their inputs
and outputs with the same shapes and differ only in which gate track each
switch takes, so the pair that is read and the pair that is parked meet the
same wire.

Each output runs between two open stubs of the opposite phase of the input on
the same side, which cancel the leak of the parked pair into the output that
is read. The upper stub runs from the input's spine to the middle of the row.
The lower stub lies over the switch alone, from its outer strip across six of
its eight finger pitches, and a Metal3 jog at the outer strip ties it to the
upper stub, so it never runs beside the input track. Over each switch the
input track, the lower stub, the output track and the upper stub lie 0.25,
1.0, 1.5 and 2.0 um above the device's lower edge. Extracted, each output has
2.35 fF to the input beside it and 2.36 to 2.39 fF to the stubs, and the two
pins of a pair have 3.0 fF between them.

Switch size and pin load
~~~~~~~~~~~~~~~~~~~~~~~~

The switches are 20 um wide, twice the first design, with the same 2.5 um
fingers, which about halves their noise power at the detector input (see
the Decision noise document, section Where the noise comes from). The pin load
testbench (``benches/pin_load.sp``) drives one quadrature pair differentially
at 8 GHz, at the mixers' common mode, into the mux and the detector, and
reads the admittance of one pin with the mux in each state. A pin is read when
its switch to the detector is on, and parked when its switch to the dummy is
on.

.. list-table:: Capacitance of one quadrature pin at 8 GHz, ``signoff sim signoff/elliq.toml pin_load --corner C``, extracted mux, schematic detector
   :header-rows: 1

   * - Corner
     - 10 um, read
     - 10 um, parked
     - 20 um, read
     - 20 um, parked
     - Added, read
   * - tt
     - 61.3 fF
     - 59.0 fF
     - 100.6 fF
     - 97.7 fF
     - 39.3 fF
   * - slow
     - 52.4 fF
     - 51.5 fF
     - 92.4 fF
     - 90.6 fF
     - 40.0 fF
   * - fast
     - 63.3 fF
     - 60.5 fF
     - 102.3 fF
     - 99.1 fF
     - 39.0 fF

The 20 um figures come from worktree commit 13173a4, and the 10 um figures
from the same deck on the tree of commit 72ebdd0, run through a
configuration under build/. At ss, 1.08 V and 85 C the read pin carries
53.9 fF with 10 um and 93.8 fF with 20 um. With 20 um each read pin also has
1.05 kohm in parallel at tt and 750 ohm at slow (1.11 kohm and 890 ohm with
10 um), and with the mux open each pin carries 40.4 fF (22.7 fF with 10 um).
Read and parked pins differ by 1.8 to 3.2 fF, within the 4 fF of the mux
budget.

An equal load on the four pins hardly moves the Type-I balance. The tuning
testbench, which has no mux, now stands the mux and detector in with 100 fF a
pin instead of 25 fF, and its balance code moved by -0.01 to -0.03 codes.
Every crossing of signoff/crossed.toml keeps its spare codes
(``signoff sim signoff/crossed.toml tuning --corner C``).

.. list-table:: Tuning testbench at the crossings, 25 fF (before) and 100 fF (after) a pin
   :header-rows: 1

   * - Crossing
     - Balance code, before
     - Balance code, after
     - Spare codes below and above, before and after
   * - ff, rppd wcs, cmim bcs, 1.32 V, -20 C
     - 2.69
     - 2.67
     - 2 and 28
   * - ff, rppd wcs, cmim bcs, 1.32 V, 85 C
     - 4.68
     - 4.64
     - 4 and 26
   * - ss, rppd bcs, cmim wcs, 1.08 V, 85 C
     - 28.42
     - 28.41
     - 28 and 2
   * - ss, rppd and cmim bcs, 1.08 V, -20 C
     - 16.49
     - 16.48
     - 16 and 14
   * - sf, rppd bcs, cmim wcs, 1.08 V, 85 C
     - 27.10
     - 27.09
     - 27 and 3
   * - ss, 1.08 V, 85 C
     - 21.29
     - 21.27
     - 21 and 9
   * - ss, rppd wcs, cmim bcs, 1.08 V, 85 C
     - 13.58
     - 13.56
     - 13 and 17
   * - sf, 1.08 V, 85 C
     - 19.75
     - 19.73
     - 19 and 11

What does move the balance is the difference between the read and the parked
load, which filter_ac measures with the real mux and detector. Its balance
codes with the I pair read (``code_muxi``) and with the Q pair read
(``code_muxq``) stay within 0.06 codes of the 10 um figures at the locked
corners and at the two crossings at the ends of the range. The imbalance
between the two mux states (``mux_shift_db``) rises by up to 0.018 dB at the
slow end, and the pair at balance falls by 0.6 dB everywhere.

.. list-table:: filter_ac, extracted filter and mux, 10 um (tree of commit 72ebdd0) and 20 um (worktree commit 13173a4)
   :header-rows: 1

   * - Corner
     - code_muxi
     - code_muxq
     - mux_shift_db
     - Pair at balance (pair_ratio)
   * - tt
     - 16.54, 16.53
     - 15.82, 15.79
     - 0.109, 0.112
     - 0.170, 0.159
   * - slow
     - 23.68, 23.73
     - 23.30, 23.24
     - 0.066, 0.084
     - 0.139, 0.130
   * - fast
     - 9.23, 9.19
     - 8.28, 8.26
     - 0.126, 0.124
     - 0.179, 0.167
   * - ff, rppd wcs, cmim bcs, 1.32 V, -20 C
     - 3.03, 3.01
     - 2.38, 2.36
     - 0.105, 0.103
     - 0.183, 0.170
   * - ss, rppd bcs, cmim wcs, 1.08 V, 85 C
     - 28.68, 28.71
     - 28.19, 28.13
     - 0.082, 0.099
     - 0.142, 0.133

Verification
------------

DRC (the kit's KLayout deck on one thread) and LVS (Magic and netgen) were run
with ``signoff run signoff/core.toml --only drc,lvs``, and the extracted
netlists were written with ``signoff extract signoff/core.toml filter mux``.
Extraction is capacitance only.

.. list-table:: Checks on the final layout
   :header-rows: 1

   * - Check
     - filter
     - mux
   * - DRC errors
     - 0
     - 0
   * - LVS
     - match
     - match
   * - Extracted wiring capacitance, all nets
     - 377 fF
     - 80 fF
   * - Area
     - 9495 um2
     - 560 um2

Magic extracts every gate finger as its own transistor, so its filter netlist
holds 128 MOS instances (64 triode fingers and 64 switch fingers) and its mux
netlist 64, against 40 and 8 in the schematics. The runs below simulated
that netlist, before the merged netlist of the next section replaced it in
the elliq configuration, and before the mux switches were widened (32 mux
fingers, 49 fF of mux wiring, 473 um2).

.. list-table:: Project benches at typical on Magic's netlist, one run each
   :header-rows: 1

   * - Bench
     - Result
     - CPU time
   * - filter_ac
     - balance code 15.37 (mux_i) and 15.37 (mux_q), image rejection 58.7 dB
       at balance and 36.4 dB at 0.25 dB of residual, phase error 0.0004 rad
     - 86 s
   * - filter_ac, 20 mismatch samples
     - image rejection 35.9 to 36.6 dB at 0.25 dB of residual, balance code
       14.1 to 16.1 (0.57 code sigma), phase error sigma 0.004 rad
     - 73 s a sample
   * - calibration, 50 and 100 mV tones
     - final code 16 against AC code 15, residual 0.098 and 0.089 dB, image
       rejection 45.0 dB, done at 0.685 us
     - 26.6 min a tone

The runs were made with ``signoff sim signoff/elliq.toml BENCH --corner tt``
(``--samples 0`` for the nominal runs), on a shared machine. A calibration run
took about 16 CPU minutes on the schematic.

Simulated netlist
-----------------

The benches of the elliq configuration simulate the drawn filter and mux
from a netlist in which the gate fingers of every drawn device are one
instance again. ``make layout`` draws the GDS, writes Magic's netlists with
``signoff extract signoff/core.toml filter mux`` under ``build/extracted``,
and then runs ``layout/merge.py`` on each, which writes
``build/layout/filter.spice`` and ``build/layout/mux.spice``. The
``extracted`` keys of the filter and mux cells in ``signoff/elliq.toml`` name
these files. signoff checks at every run that such a netlist matches the
schematic and holds at least half of Magic's wiring capacitance. The core
configuration keeps Magic's own netlist, so its LVS and its rows still judge
the extraction itself.

The script groups the MOS fingers that share gate, bulk, model and length and
join the same two nets, whichever way round Magic wrote drain and source.
Each group is shared out in order over the schematic's devices on the same
nets, each device taking as many fingers as its ng, and takes the device's
instance name. Widths, junction areas and perimeters are summed, with each
finger's drain and source values turned to the schematic's orientation.
Every other line (cmims, rppd resistors and all of Magic's wiring
capacitors) is copied unchanged. The script stops on a line it cannot read,
on fingers with no device in the schematic, and on a finger count or width
that differs from the schematic's.

A group is shared out rather than merged into one device to keep the
mismatch of the schematic. The kit draws each instance's length with an
absolute spread of 2 nm, so the eight triodes of a branch merged into one
device would draw a single length error where the schematic draws eight.

The two netlists are not the same circuit to the kit's model. The PSP card
divides the outer fringe capacitance per width by ng, so two separate fingers
carry more capacitance from gate to source and drain than one device of
ng = 2 with the same junctions. On one triode at typical (gate at 0.9 V,
both ends at 0.3 V, AC at 8 GHz) the source side sees 7.0 fF as one device
and 7.8 fF as two fingers, while the conductance agrees within 0.02 %. The
merged netlist simulates a drawn multi-finger device the way the kit's
model and the schematic do. With about 6 fF less on the ports of every
branch, the phase lead of the bypass cmims no longer cancels the triode lag as
closely. The Type-II image rejection at balance falls by about 2 dB at
typical, while the figure that the specification judges (at 0.25 dB of
residual) moves by 0.1 dB.

.. list-table:: Magic's netlist against the merged netlist, extracted layout, one run each
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Magic's netlist
     - Merged netlist
   * - filter_ac, tt
     - balance code (mux_i, mux_q)
     - 16.22, 16.23
     - 16.18, 16.19
   * -
     - image rejection at 0.25 dB of residual
     - 36.41 dB
     - 36.32 dB
   * -
     - image rejection at balance
     - 58.65 dB
     - 56.84 dB
   * -
     - phase error
     - 0.0004 rad
     - 0.0048 rad
   * -
     - Type-I minus Type-II insertion loss
     - -0.17 dB
     - -0.13 dB
   * -
     - CPU time
     - 112 s
     - 31 s
   * - filter_ac, tt, 20 mismatch samples
     - image rejection at 0.25 dB of residual
     - not rerun
     - 35.84 to 36.77 dB
   * -
     - CPU time
     - not rerun
     - 31 s a sample
   * - core, tt
     - image rejection, mux imbalance
     - 58.69 dB, 0.0090 dB
     - 56.82 dB, 0.0089 dB
   * -
     - CPU time
     - 28 s
     - 7 s
   * - core, slow
     - image rejection, mux imbalance
     - 47.8 dB, 0.017 dB
     - 54.3 dB, 0.018 dB
   * - core, fast
     - image rejection, mux imbalance
     - 51.6 dB, 0.007 dB
     - 46.4 dB, 0.007 dB

The filter and mux hold 48 MOS instances in the merged netlist against 160 in
Magic's. filter_ac was run with
``/usr/bin/time signoff sim signoff/elliq.toml filter_ac --corner tt --samples 0``
on commit 0d70098 (Magic's netlist) and with the ``extracted`` keys set, and
the mismatch samples with ``--samples 20``. The core rows on Magic's netlist
are from ``signoff sim signoff/core.toml core --corner C`` (slow and fast from
the core testbench table below), and those on the merged netlist from a copy
of ``signoff/core.toml`` under ``build/`` that adds the same ``extracted``
keys. CPU times are user and system time on a shared machine. The
calibration transient was not rerun on the merged netlist.

Schematic changes
-----------------

The wire-estimate capacitors were removed from both schematics, because LVS
refuses ideal elements and the extracted netlist carries the wiring. The
bypass cmims were cut from 12 fF to 10 fF (w = l = 2.58 um), because the
drawn capacitance between each port and its tap node adds lead across the
triode (about 7.7 fF a branch).

Core testbench
--------------

``benches/core.sp`` holds the drawn filter and mux with the detector
schematic on the mux outputs. The IF port sees 50 ohm a side to 0.3 V, each
quadrature pin 500 ohm to 0.3 V and 40 fF (the mixers during calibration),
and the gate is set through 10 kohm. The testbench first bisects the gate
voltage for the filter's own Type-I balance with the mux open, then reads
the detector input with mux_i and then mux_q asserted, and last switches the
filter to Type-II and drives the quadrature pins in both phase orders at the
same gate.

.. list-table:: Core rows, extracted layout, ``signoff run signoff/core.toml`` on worktree commit 57581b6
   :header-rows: 1

   * - Corner
     - Balance gate
     - Type-II image rejection
     - Mux imbalance, 20 um
     - Mux imbalance, 10 um
   * - tt, 1.2 V, 27 C
     - 0.908 V
     - 58.5 dB
     - 0.0089 dB
     - 0.0027 dB
   * - slow, ss, 1.08 V, -20 C, res and cap wcs
     - 0.987 V
     - 47.8 dB
     - 0.0074 dB
     - 0.0152 dB
   * - fast, ff, 1.32 V, 85 C, res and cap bcs
     - 0.815 V
     - 51.6 dB
     - 0.0089 dB
     - 0.0006 dB

The limits are at least 35 dB and at most 0.2 dB. The 10 um figures come
from ``signoff sim signoff/core.toml core --corner C`` on the tree of commit
72ebdd0. Four crossings of the locked corners were run once on the 20 um
layout, with the same testbench and a configuration of those corners under
build/. None of them is part of CI.

.. list-table:: Core testbench at crossings, extracted layout
   :header-rows: 1

   * - Process, supply, temperature, passives
     - Type-II image rejection
     - Mux imbalance
   * - ss, 1.08 V, 85 C, res wcs, cap bcs
     - 55.0 dB
     - 0.0077 dB
   * - ff, 1.32 V, -20 C, res bcs, cap wcs
     - 62.3 dB
     - 0.0093 dB
   * - sf, 1.2 V, 85 C, res and cap bcs
     - 51.7 dB
     - 0.0087 dB
   * - fs, 1.2 V, -20 C, res and cap wcs
     - 47.8 dB
     - 0.0087 dB

The core testbench takes about 10 to 13 CPU seconds a corner. The planted
layout fault (both mux stubs drawn on the switched input instead of its
opposite phase) keeps LVS matching and raises the mux imbalance to 0.33,
0.56 and 0.28 dB at typical, slow and fast, and the same sign-off run catches
it.
