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

## Results

Every figure is from the schematic (transistors with estimated wire loads,
no layout yet) and was made by `make test` on a clean clone of commit b178459
(2026-12-20), whose
`signoff run signoff/elliq.toml` runs each bench at the typical, slow and
fast corners (tt 1.2 V 27 C, ss 1.08 V -20 C, ff 1.32 V 85 C). The whole
calibration runs on transistors with the logic in d_cosim.

| Row | Limit | Result | Where |
|---|---|---|---|
| residual Type-I imbalance after calibration | at most 0.2 dB | 0.004 to 0.052 dB | every corner, 50 and 100 mV tones |
| Type-II image rejection, calibrated code | at least 35 dB | 53.9 to 61.1 dB | every corner, both tones |
| Type-II image rejection, mismatch | at least 35 dB | 35.9 dB, worst of 20 samples | tt |
| final code against the AC balance code | at most 1 code | 0 codes | every corner, both tones |
| done after reset release | at most 0.8 us | 0.685 us | every corner, both tones |
| power while calibrating | at most 4.5 mW | 2.74 mW | tt |
| power after done | at most 150 uW | 28.3 uW | tt |
| spare codes below and above balance | at least 2 | 5 below (slow), 6 above (fast, -20 C); steps 0.19 dB or less | every corner at -20 and 85 C |
| 0.1 dB decisions right, of 2 | 2 | 2, with 0.16 mV (fast, 50 mV tone) to 22 mV at the latch inputs | every corner, both tones |
| 0.1 dB decisions right, mismatch | 2 | 1 in 8 of 10 samples at the 50 mV tone, not met | tt, 10 samples a tone |
| Type-I minus Type-II insertion loss (stretch) | at least 1.5 dB | -0.02 dB | tt |
| model, logic bench and flow rows | | not built yet | |

Rows that are not met, and parts that are not built, stand in
signoff/pending with their reasons. The decision noise is an estimate from
.noise, 0.91 dB one sigma at the lowest pair level, which is far above the
0.1 dB that a decision must resolve (see the Decision noise document). The resolution rows pass
only because a transient is noiseless.

## Departures from the plan

The DAC string carries the ibias pin current itself, on a stack of two
diode-connected NMOS devices that stands in for the triode, and the bias block
mirrors its currents from the lower device. A string hung from vdd followed the
supply headroom, which spread the balance codes of the seven tuning cases over
about 90 steps of 0.18 dB. The pin-fed string is about 6 kohm, not the 20 kohm
of the first plan, because it carries 20 uA and draws nothing from vdd after
done. Its balance code moves by about 1.1 codes for 1 % of pin current, so the
bias current must be held within 0.5 % after calibration.

The quadrature pair near balance is 0.155 to 0.20 of the tone, not the 0.28
to 0.4 that the plan assumed, because the mixers' load and the mode and mux
switches are in the path. The resolution and noise testbenches are driven at
0.155 of the tone.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(Debian with ngspice 45, Verilator, Icarus Verilog and the IHP SG13G2 PDK
under `PDK_ROOT`):

| Command | What it does |
|---|---|
| `make calibrate` | builds the logic and runs one whole calibration on transistors at the typical corner, printing its figures |
| `make test` | builds everything from source, runs the logic testbench and the measurement tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`.ci/run` installs the packages that these use and calls `make test`. A whole
`make test` took 70 minutes on 8 cores, most of it the six calibration
transients (about 31 CPU minutes each) and the resolution mismatch samples.

The project needs the `signoff` command, the sign-off tool installed on this
machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending with
its reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| ifp, ifn | analog | IF port, 0.3 V common mode. Calibration tone input, IF output in use |
| ip, in, qp, qn | analog | quadrature ports, 0.3 V common mode |
| ibias | input | bias current, 20 uA into the pin |
| clk | input | 100 MHz |
| rst_n | input | low resets, release starts calibration |
| done | output | high once the final code is held and the filter is Type-II |
| code[4:0] | output | final DAC code |
| vdd, vss | supply | 1.2 V +/-10 %, -20 to 85 C |

The mixers stay joined to the quadrature ports during calibration with their
LO off. Their output must then be 1 kohm differential or more and 40 fF per pin
or less. The benches load each quadrature pin with 500 ohm to 0.3 V and 40 fF.

## Files

| Folder | Content |
|---|---|
| analog/ | one subcircuit a block, and the top subcircuit elliq |
| logic/ | SAR and sequencer RTL, the d_cosim wrapper and the Icarus testbench |
| benches/ | ngspice decks and the command benches' drivers |
| measure/ | tone analysis of ngspice raw files |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failure notes and device tables |
| tests/ | measurement and co-simulation tests, test cases and planted faults |
