ELLIQ datasheet
===============

ELLIQ is a self-calibrating I/Q image-rejection block for an 8 GHz IF in IHP
SG13G2. It contains a one-stage RC polyphase filter with tunable triode
resistors, a detector chain that compares the I and Q amplitudes, a SAR that
searches the tuning code, and a string DAC that holds the code after
calibration. Every figure below is from the schematic (transistors with
estimated wire loads) and names the run that made it. No layout is drawn yet.

Operation
---------

While rst_n is low the filter is Type-I, the code is 16 and the bias is on.
The bench drives the IF port with an 8 GHz tone through 100 ohm differential.
After rst_n is released and synchronised, the SAR makes five decisions, MSB
first, then one rounding decision, and done rises with the final code on the
69th clock edge after the release. Each decision tracks I, then Q, through the
shared detector, with the comparator auto-zeroed during both tracking phases.
The first four decisions track for 4 cycles each, and the last SAR decision
and the rounding decision track for 7 cycles each.

When done rises the filter switches to Type-II, the mux opens, the detector,
comparator and bias power down and the logic stops its own clock. Only the
DAC string stays powered, and it carries the ibias pin current. Falling rst_n
restarts calibration.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ifp, ifn
     - analog
     - IF port, 0.3 V common mode. Calibration tone input, IF output in use
   * - ip, in, qp, qn
     - analog
     - quadrature ports, 0.3 V common mode
   * - ibias
     - input
     - 20 uA into the pin. The pin sits at 0.84 to 1.06 V
   * - clk
     - input
     - 100 MHz
   * - rst_n
     - input
     - low resets, release starts calibration
   * - done
     - output
     - high once the final code is held and the filter is Type-II
   * - code[4:0]
     - output
     - final DAC code
   * - vdd, vss
     - supply
     - 1.2 V +/-10 %, -20 to 85 C

During calibration the mixers stay joined to the quadrature ports with their
LO off. Their output must then be 1 kohm differential or more and 40 fF per
pin or less. Every bench loads each quadrature pin with 500 ohm to 0.3 V and
40 fF.

Performance
-----------

PERFORMANCE_TABLE

Conditions after calibration
----------------------------

The code is held after done, so anything that moves the filter's wRC after
calibration adds to the residual imbalance. The tuning bench holds the balance
code and moves one condition at a time (schematic, seven cases).

.. list-table::
   :header-rows: 1

   * - Condition
     - Worst sensitivity
     - Allowed change for 0.1 dB
   * - filter common mode
     - 0.43 dB per 5 mV (fast, -20 C)
     - 1.1 mV
   * - vdd
     - under 1e-5 dB per 5 mV
     - not limiting
   * - temperature
     - 0.072 dB per 10 K (fast, -20 C)
     - 14 K
   * - ibias pin current
     - about 1.1 codes (0.19 dB) per 1 %
     - 0.5 %

Calibration must be restarted through rst_n when the die temperature has
moved by more than 10 K since the last calibration, or when the IF common mode
or the bias current has moved by more than the values above.

Transient step check
--------------------

STEP_CHECK

Noise
-----

The decision's input-referred noise is an estimate from .noise, because
ngspice has no periodic noise analysis and its devices are silent in a
transient. The estimate and the run that made it are in the noise note.
