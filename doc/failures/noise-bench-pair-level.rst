Pair level of the noise testbench
=================================

The noise testbench sizes its Thevenin sources (100 ohm and 200 fF) so that
each pair would sit at 0.155 of the tone with the mixer load alone. The mux
and detector that the testbench contains load the pins further. An AC run of
the testbench's own sources, mux and detector at the slow corner, through a
configuration under build/, gave 0.134 of the tone with the 10 um mux (tree of
commit 72ebdd0) and 0.123 with the 20 um mux (worktree commit 13173a4). The
Type-I code sweep of filter_ac at the slow corner, which carries the filter,
the mixer load, the mux and the detector, gives 0.139 and 0.130 on the same
trees (extracted filter and mux, ``pair_ratio``).

The lowest pair level near balance is therefore below the 0.155 that the
documents gave, but the testbench already drives the detector a little below
it, because its own mux and detector load stand in for the detector load of
the code sweep. Setting the ratio to 0.130 would count that load twice and
drive the pins at 0.103 of the tone. The ratio stays at 0.155, and the Decision
noise document gives the level at the pins.
