# ELLIQ

ELLIQ is a self-calibrating I/Q image-rejection block for the 8 GHz IF of a
24 to 71 GHz phased-array receiver, designed at transistor level in IHP
SG13G2. A one-stage RC polyphase filter joins the quadrature ports (from the I
and Q mixers) to the differential IF port. Its resistors are rppd in series
with triode NMOS devices whose gate is set by a 5-bit string DAC.

At power-up the filter runs as Type-I and the IF port is driven with an 8 GHz
tone through a 100 ohm differential source. Type-I outputs are in quadrature at
every frequency and equal in magnitude only where wRC = 1, so a detector shared
through a mux measures I, then Q, a two-capacitor sample-and-hold keeps both,
and an auto-zeroed comparator tells the SAR which is larger. Once the code is
found the filter switches to Type-II, whose quadrature is exact at the same
wRC, and everything but the DAC string powers down.

```
 ifp ifn (tone in at calibration, IF out in use)
     |
 +---+----------------+  type2   +-----------------------------+
 | filter             |<---------| logic: SAR, auto-zero, done |<-- clk, rst_n
 | rppd+triode, cmim, |<--gate-+ | (SystemVerilog, d_cosim)    |--> done, code[4:0]
 | mode switches      |        | +-----------------------------+
 +--+--+---------+--+-+        |      ^cmp   |sel_b |mux, samp, az, latch, en
  ip in          qp qn      +--+--+   |      v      v
    |              |        | dac |<--(sel_b)
 +--+--------------+--+     +-----+
 | mux: selected pair to the detector, other pair to its dummy |<-- mux_i, mux_q
 +---------+----------+
 | detector: cmim coupling, npn13G2 gm, MOS full-wave rectifier, gain, low-pass
 +---------+----------+
 | samplehold: C_I, C_Q, tracking |<-- samp_i, samp_q
 +---------+----------+
 | comparator: preamp with output offset storage, StrongARM, SR latch |<-- az, latch
 +--------------------+
 bias: mirrors of ibias for the detector and comparator, off when en is low
```

## Design

The filter's four branches are each a short rppd in series with eight triode
instances and a 198 fF cmim, with a 10 fF bypass cmim across the resistor
branch whose lead cancels the triode's lag. Symmetric NMOS switches set the
mode. The mux is a 2x2 crossbar that parks the unselected pair on a dummy of
the detector input, so both pairs are loaded alike in both phases. Both cells
are drawn by a gdstk script from the kit's PCells, with common-centroid
triode instances and mirrored I and Q routes (see the Drawn core document),
and every bench simulates their extraction.

The detector has two npn13G2 RF stages ahead of its full-wave rectifier, with
their tails mirrored from a PTAT current so that their transconductance holds
over temperature, and a passive copy of its input admittance loads the parked
pair. Each hold capacitor integrates the detector output through 21 kohm over
its whole phase. Before every decision both holds are shorted together and
onto a follower copy of the detector output, so no decision keeps a trace of
the one before, and a hold that connects draws almost no current from the
detector output. The comparator takes each hold through a series capacitor
whose top sits on the same follower during auto-zero, so its preamplifier
never loads the detector output, and its gate and reset levels are replicas of
its own input pairs, so its tails stay saturated at 1.08 V. It stores the
preamplifier's offset at its output and ends in a StrongARM latch and an SR
latch (see the Decision noise document).

The DAC's taps stand on a replica of the triode whose source is a
common-mode sense of the I ports, so every tap follows the threshold once and
the mixers' common mode. The Q ports carry the same load with no DC path, so
the sense's net current cannot move the Type-I balance when the mixers are
open. The replica carries many times
the string current, and a matched sink returns it. The ibias pin feeds a
reference diode in the bias cell that every mirror uses (see the Tuning DAC
and bias document).

The SAR makes five decisions and one rounding decision. Each decision
clears the holds with its new code applied, tracks I, then Q, and compares.
Reset is the first clear, so the holds sit on the follower and the mux
passes I however long the block was off or done before it.
The jumps of 8 and 4 codes get two and one more clear cycles, so the gate
has settled before I is tracked. Done rises 78 clock edges after the release
of rst_n. The logic stops its own clock at done. Behind that gate only a
3-bit count of the cycles left in each phase runs on every cycle, and the
switch drives, the search state and each group of eight tap selects are
clocked through gates that open only where they change. It is placed and
routed by the stock OpenROAD flow on sg13g2_stdcell (see the Logic flow
document).

A real-number SystemVerilog model of the loop runs the same SAR RTL against
tables and figures that short block runs extract at the corner of each
calibration, and the calibration testbench compares its final code and
residual with the transistors' (see the Real-number model document).

## Results

Every figure below comes from `.ci/run` on a clean clone of commit cce846a
(2026-12-22), except the first decision after a supply ramp, which comes from
the clean-clone run of commit 24636fb, where that testbench first ran each
order as a run of its own. The elliq rows of the run of commit 24636fb,
compared as ranges with the table, gave the same figures. Each `signoff
run` simulates the drawn filter and mux from their extraction and every
other block as a schematic (transistors with estimated wire loads), at tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives and npn
wcs) and fast (ff, 1.32 V, 85 C, bcs). The whole calibration runs on
transistors with the logic in d_cosim. Model figures come from the real-number
model, and logic figures from the RTL and the routed SAR. The hot low-supply
points are ss at 1.08 V and 85 C with the passives typical, with rppd bcs and
cmim wcs, and with rppd wcs and cmim bcs, and sf at 1.08 V and 85 C.

| Row | Limit | Result | Where |
|---|---|---|---|
| residual Type-I imbalance after calibration | at most 0.2 dB | 0.030 to 0.085 dB at the 50 mV tone, 0.011 to 0.104 dB at the 100 mV tone | tt, slow, fast |
| Type-II image rejection, calibrated code | at least 35 dB | 45.7 to 50.5 dB at both tones | tt, slow, fast |
| Type-II image rejection at the code nearest the balance read with 100 kohm and 1 fF on each quadrature pin (AC) | at least 35 dB | 45.7 to 50.5 dB; 44.1 to 54.9 dB at the crossings and hot low-supply points | tt, slow, fast and crossed.toml |
| final code against the AC balance code | at most 1 code | 0 at every corner and tone | tt, slow, fast |
| Type-II image rejection, mismatch | at least 35 dB | 35.9 dB, worst of 20 samples | tt |
| done after reset release | at most 0.8 us | 0.775 us | every corner, both tones |
| power while calibrating, analog | at most 4.5 mW | 3.30 to 3.32 mW | tt |
| power after done, analog | at most 150 uW | 146.5 uW | tt |
| power while calibrating, analog and routed logic (goal) | at most 4.5 mW, and 4.0 mW of the project's own | 3.44 mW (0.12 mW logic) | tt |
| power after done, analog and routed logic (goal) | at most 150 uW | 148.3 uW (1.8 uW logic) | tt |
| spare codes below and above balance | at least 2 | 5 below (fast, -20 C), 6 above (slow, 85 C); 2 and 2 at the crossings | every corner at -20 and 85 C, and crossed.toml |
| 0.1 dB decisions right, with seeded noise | 2 of 2 | 2 | every corner, both tones |
| 0.1 dB decisions right, mismatch, with seeded noise | 2 of 2 | 2 in each of 10 samples | tt, both tones |
| first 0.1 dB decision right after a 100 ns supply ramp from 0 V on every node and 2 us of reset, with seeded noise, one run for each order | right in each | right in both | tt, 50 mV |
| decision noise, one sigma (.noise estimate) | at most 0.033 dB | 0.025, 0.030 and 0.025 dB; 0.036 to 0.037 dB at the hot low-supply points, not met | tt, slow, fast and crossed.toml, 50 mV |
| detector conversion to the holds | at least 10 V/V and half of tt | 22.0, 13.1 and 28.5 V/V; 12.0 to 12.9 V/V at the hot low-supply points | tt, slow, fast and crossed.toml, 50 mV |
| readout offset at the lowest pair level, 7-cycle and 4-cycle decisions | at most 0.02 dB | 0.007 to 0.009 dB and 0.008 to 0.014 dB | tt, slow, fast and the hot low-supply points |
| hold offset on a quiet detector output, 7-cycle and 4-cycle decisions | within 400 uV | 31.6 to 210.8 uV and 46.6 to 328.1 uV | tt, slow, fast |
| level follower phase margin, tracking error | at least 60 deg, within 30 mV | 80.7 deg, 13.1 mV at worst | tt, slow, fast, five levels, three load states |
| common-mode change for 0.1 dB after calibration | at least 10 mV | 8.7 mV at slow, not met; 71 and 86 mV at tt and fast | every corner |
| balance code spread over 20 mismatch samples | at most 1 code sigma | 1.58, not met | tt |
| string resistance | at least 20 kohm | 20.6 to 25.2 kohm | every corner |
| gate error at the end of each I phase | at most 0.25 step | 0.07 to 0.23 | every corner |
| drawn filter, Type-II image rejection (core.toml) | at least 35 dB | 47.9 to 58.5 dB | every corner, extracted |
| drawn mux, added imbalance (core.toml) | at most 0.2 dB | 0.002 to 0.005 dB | every corner, extracted |
| Type-I minus Type-II insertion loss (stretch) | at least 1.5 dB | -0.13 dB | tt |
| model final code against the transistors | at most 1 code | 0 at every corner and tone | tt, slow, fast, both tones, model |
| model residual against the transistors | at most 0.1 dB | 0.002 to 0.040 dB | tt, slow, fast, both tones, model |
| model draws reaching 35 dB over 200 mismatch draws (stretch) | at least 95 % | 100 % | tt, model |
| failures of the Verilator testbench around the model | 0 | 0 of 43 cases | RTL and model |
| unknown outputs after reset, Icarus | 0 | 0 | RTL |
| routed SAR: violations, worst slack at slow and fast Liberty with a 5 % derate | 0, at least 0 ns | 0, 0.177 ns and 0.096 ns | OpenROAD flow |

The decision noise is an estimate from .noise, because ngspice devices are
silent in a transient. The resolution testbench adds seeded noise of that
size to its transient, so its decisions are judged with noise. It drives the
50 mV tone at the lowest pair level near balance (0.155 of the tone) and the
100 mV tone at the highest (0.20). The whole calibration, run once with the
50 mV tone at three crossings that bound the tuning range and at the four hot
low-supply points (ss and sf at 1.08 V and 85 C), ends on the AC balance
code everywhere, with 0.016 to 0.070 dB of residual and 44.1 to 54.9 dB of
image rejection (`make calibrate-crossed` on a clean clone of commit cce846a;
see the datasheet, Crossed corners).

Rows that are not met, and parts that are not built, stand in
signoff/pending with their reasons.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(Debian with ngspice 45, Verilator, Icarus Verilog, KLayout, Magic, OpenROAD
with its flow scripts under `FLOW_HOME`, and the
IHP SG13G2 PDK under `PDK_ROOT`):

| Command | What it does |
|---|---|
| `make setup calibrate` | installs the packages, builds the logic and the layout, and runs one whole calibration on transistors at the typical corner, printing its figures |
| `make setup test` | installs the packages, builds everything from source, runs the logic testbench and the tests, runs `signoff run` on every configuration in signoff/, prints each bench's run time and signoff/pending |

`.ci/run` calls `make setup test`. On a clean clone of commit 24636fb it
ended SIGNOFF PASS for core, SIGNOFF OPEN for crossed and elliq, and took
96 minutes on 8 cores and 656 CPU minutes in all (user and system time of
the whole run) on a machine about twice as slow as the one that ran commit
cce846a in 55 minutes and 324 CPU minutes. Both are over the 200 CPU minutes
in which a machine 2.6 times slower than the faster would finish within 120
minutes (see the design failure note CI over its CPU budget). `make test`
ends by printing the minutes that each bench's runs took, summed over its
runs, an upper bound on their CPU time; on the run of commit 24636fb:

| Configuration | Bench | Runs | Minutes run |
|---|---|---|---|
| core | fault mux_stub_polarity | 6 | 4.3 |
| core | core | 3 | 2.8 |
| crossed | filter_ac | 8 | 17.0 |
| crossed | filter_open | 8 | 6.4 |
| crossed | model_readout | 4 | 26.4 |
| crossed | noise | 4 | 10.6 |
| crossed | tuning | 8 | 1.0 |
| elliq | fault dac_offset_resistor | 9 | 1.1 |
| elliq | fault hold_dummy_size | 4 | 2.3 |
| elliq | fault sar_track_length | 2 | 1.2 |
| elliq | bias_op | 3 | 0.0 |
| elliq | calibration | 6 | 225.1 |
| elliq | dac_settling | 3 | 1.3 |
| elliq | dac_startup | 3 | 0.1 |
| elliq | filter_ac | 21 | 25.5 |
| elliq | filter_open | 3 | 1.5 |
| elliq | flow | 1 | 4.4 |
| elliq | hold_offset | 3 | 1.3 |
| elliq | level_follower | 3 | 0.5 |
| elliq | logic | 1 | 0.7 |
| elliq | model_readout | 3 | 21.7 |
| elliq | noise | 3 | 8.4 |
| elliq | power_up | 2 | 37.4 |
| elliq | resolution | 26 | 236.7 |
| elliq | tuning | 29 | 4.5 |
| elliq | yield | 14 | 29.4 |
| total | | 180 | 671.5 |

The calibration transient runs at a 6 ps step with its tone prewarped, and
the resolution testbench at 10 ps (see Transient step check in the datasheet).
One-time checks stay out of
`make test`: `make step-check` (the transient step check) and `make calibrate-crossed`
(the whole calibration at three crossings and four hot low-supply points),
whose results are in the
datasheet. `make plots` runs the curves testbench and draws the datasheet's
curves from it and from the last sign-off run.

The project needs the `signoff` command, the sign-off tool installed on this
machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending with
its reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| ifp, ifn | analog | IF port, 0.3 V common mode. Calibration tone input, IF output in use |
| ip, in, qp, qn | analog | quadrature ports, 0.3 V common mode |
| ibias | input | bias current, 20 uA into the pin, which is an NMOS reference diode to vss |
| clk | input | 100 MHz |
| rst_n | input | low resets, release starts calibration. Held low for 2 us after the supply is up and for 2 us to restart a calibration after done, while the DAC settles |
| done | output | high once the final code is held and the filter is Type-II |
| code[4:0] | output | final DAC code |
| vdd, vss | supply | 1.2 V +/-10 %, -20 to 85 C |

The mixers stay joined to the quadrature ports during calibration with their
LO off. Their output must then be 1 kohm differential or more and 40 fF per pin
or less. The benches load each quadrature pin with 500 ohm to 0.3 V and 40 fF,
and the row image_rejection_open_mixers reads the balance with 100 kohm and
1 fF on each pin.

## Files

| Folder | Content |
|---|---|
| analog/ | one subcircuit a block, and the top subcircuit elliq |
| layout/ | gdstk script of the drawn filter and mux, its PCell generator, the merge of extracted fingers and the layout pictures |
| logic/ | SAR and sequencer RTL, the d_cosim wrapper, the Verilator testbench around the model and the Icarus testbenches |
| model/ | real-number model of the loop, its parameter file and its extraction from block runs |
| flow/ | OpenROAD flow configuration, constraints and scripts of the SAR, and its activity testbench |
| benches/ | ngspice decks and the command benches' drivers |
| measure/ | tone analysis of ngspice raw files |
| signoff/ | elliq.toml (whole circuit), core.toml (drawn filter and mux), crossed.toml (crossed corners), the locked limits and the pending list |
| doc/ | datasheet and its plot generator, design review, Decision noise, Tuning DAC and bias, Drawn core, Real-number model, Logic bench, Logic flow, design failure notes and device tables |
| tests/ | measurement and co-simulation tests, test cases and planted faults |
