Comparator tails starved at the low supply
==========================================

The preamp gates were held on a fixed 0.4 V (10 uA into 36 kohm of rppd) and
the second-stage inputs were reset to the gate of a single diode, 0.5/2 um at
10 uA, which also biased the second-stage tail. Neither level followed the
pair that it fed. At 1.08 V the PMOS pair needs 0.45 to 0.6 V of source-gate
voltage, so the preamp tail fell below its saturation voltage at slow and
kept 29 mV above it at ss 85 C. The reset level near 0.75 V left the
second-stage tail (2/2 um, 40 uA by design) in triode at every corner.

The noise testbench made the loss look larger than it was. In the compare
phase the preamp gates, the second-stage inputs and the latch inputs float,
and its ``.noise`` operating point set them by gate leakage alone. The preamp
gates sat near 0.78 V instead of on the gate bias, so the preamp tail carried
54, 35 and 86 uA at tt, ss 85 C and slow, and at slow the second-stage tail
carried 4.5 uA with 20 mV across it. The comparator part of the decision noise
read 0.0227 dB at ss, 1.08 V, 85 C and 0.0272 dB with rppd at wcs and cmim at
bcs.

.. list-table:: Old comparator at its auto-zero operating point (operating-point deck under build, schematic, tree of commit 3ff0ec3)
   :header-rows: 1

   * - Corner
     - Preamp tail
     - Its voltage and saturation voltage
     - Second-stage tail
     - Its voltage and saturation voltage
   * - tt
     - 103 uA
     - 348 and 188 mV
     - 37 uA
     - 282 and 409 mV
   * - slow
     - 88 uA
     - 152 and 166 mV
     - 33 uA
     - 212 and 356 mV
   * - ss, 1.08 V, 85 C
     - 96 uA
     - 239 and 210 mV
     - 34 uA
     - 329 and 474 mV

At its auto-zero operating point the old comparator still made 162, 149, 203
and 198 uV of noise at its input at tt, slow, fast and ss 85 C. At ss 85 C the
input pair made about half of it and the 4 um hold switches a third (the same
deck with keepers added to the floating nodes, per-device summary from 10 MHz
up).

The gate level is now a replica of one preamp input, a PMOS diode that carries
5 uA from a 59 kohm rppd below vdd in the same well bias, so the tail keeps
about the rppd drop across it, at least 0.24 V at 1.08 V. The reset level is a replica of one
second-stage input at its own current density on 50 kohm, and the second-stage
tail takes its gate from a separate diode, so the tail keeps at least 0.23 V.
Two long devices in series tie each floating node to its reset level, so the
operating point of any analysis matches what auto-zero leaves. The level
follower testbench, whose compare state leaves those nodes floating, needed
ngspice's transient operating point at slow in all five of its compare-state
points before, and needs it nowhere now (tree of commit 1ddf5fe). The preamp tail
was raised to 150 uA on 6 kohm loads, the hold switches to 16 um, and 141 fF
on each second-stage drain narrows the band at the latch inputs.

.. list-table:: New comparator, worst margins over ss, sf, fs, ff and tt, rppd bcs and wcs, -20 and 85 C, 1.08 V (operating-point deck under build, schematic, commit 3b2de9a)
   :header-rows: 1

   * - Device
     - Current
     - Voltage over saturation voltage, worst
     - Worst point
   * - Preamp tail
     - 141 to 157 uA
     - 59 mV (269 against 210 mV)
     - ss, rppd bcs, 85 C
   * - Second-stage tail
     - 34 to 40 uA
     - 86 mV (250 against 165 mV)
     - ss, rppd bcs, 85 C

.. list-table:: Comparator part of the decision noise (noise testbench, 50 mV tone, extracted mux, other blocks schematic; before: tree of commit 3ff0ec3, after: commit 3b2de9a)
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 0.0069 dB
     - 0.0036 dB
   * - slow
     - 0.0082 dB
     - 0.0047 dB
   * - fast
     - 0.0064 dB
     - 0.0035 dB
   * - ss, 1.08 V, 85 C
     - 0.0227 dB
     - 0.0072 dB
   * - ss, 1.08 V, 85 C, rppd wcs, cmim bcs
     - 0.0272 dB
     - 0.0077 dB
   * - ss, 1.08 V, 85 C, rppd bcs, cmim wcs
     - 0.0214 dB
     - 0.0071 dB
   * - sf, 1.08 V, 85 C
     - 0.0161 dB
     - 0.0074 dB

The testbench refers the noise to the input by the gain at 1 MHz. With the
drain caps a step reaches 0.88 of its final value at the strobe at ss 85 C
and 0.92 at tt, against 0.98 before, so referred by the gain at the strobe
the comparator noise is 111 uV at ss 85 C and 94 uV at tt (step transient of
the comparator alone, schematic, commit 3b2de9a), about a fifth above the
testbench's 93 and 80 uV.
