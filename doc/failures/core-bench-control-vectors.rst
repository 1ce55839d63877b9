Search variables lost between AC runs
=====================================

The first core testbench kept the bounds of its gate search in ngspice
vectors made with let. Each new ac analysis makes a new current plot, and
vectors of the earlier plot are no longer found by name, so the search failed
with "no such variable" after the first step. The bounds, the sign of the
imbalance at the lower bound and the readings now go into control variables
with set, which outlive the plots. ngspice has no sgn function in control
expressions either, so the side of the crossing is taken from the sign of a
product.
