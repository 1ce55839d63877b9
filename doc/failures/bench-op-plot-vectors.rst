Vectors lost between operating points
=====================================

The bias testbench first computed its currents after each of three ``op``
analyses and printed them together at the end. Every ``op`` opens a new plot,
and the vectors made in the earlier plots were no longer found, so ngspice
printed nothing and the run read as empty. Each operating point now prints its
own figures before the next analysis.
