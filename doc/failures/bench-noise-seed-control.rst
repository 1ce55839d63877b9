Noise seed set in the control block
===================================

The resolution and power-up testbenches set ``rndseed`` in their control
blocks, from the sample's seed in the resolution testbench and one value for
each order in the power-up testbench, to choose the sequence of their seeded
decision noise. It chose nothing. The header that signoff writes carries
``.option seed`` (1 at each corner, the sample's number for a mismatch
sample), which seeds ``trrandom`` when the netlist is read, and an
``rndseed`` set afterwards in the control block leaves the sequence as it
is. A two-run check in ngspice 45 (one ``trrandom`` source, ``.option
seed=1``) read the same values with ``rndseed`` 2000 and 2001, and other
values without the option. A restart run of the power-up testbench with the
Q-above-I order's value read the I-above-Q decision to the microvolt as
before, which showed it.

The figures were right, because the header's seed already gives each
mismatch sample its own sequence and every run repeats, but the decks and
the Decision noise document claimed a seed that did nothing. The line is
gone from both testbenches, and the document says what seeds the sequence.
In the power-up testbench both orders draw the same sequence.
