Design review
=============

The plan was read by reviewers who had no part in it. Each finding was worked
as a concrete case by hand or by nodal arithmetic, then the plan was changed.
A second reading of the plan added cases 11 to 14. The first landed circuit
was then read as netlists and measured in review runs on the schematic, which
added cases 15 to 20, and a reading of the revised plan added cases 21 to 25.
Review runs of the second landing added cases 26 to 33, a reading of the
plan's third revision cases 34 to 40, and review runs of the third landing
cases 41 and 42. The table keeps the failing case, its severity, the fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The detector input loads only the pair being read. 20 to 35 fF on the
       selected pair moves the Type-I balance by 0.009 dB/fF, so the residual
       reaches 0.32 dB.
     - fatal
     - The mux is a 2x2 crossbar that parks the other pair on a dummy of the
       detector input, matched within 4 fF.
     - filter_ac prints the balance code with the mux in each state
       (``code_muxi``, ``code_muxq``, ``mux_shift_db``). The
       calibration_corners row holds the loop's code to the AC code.
   * - 2
     - A replica triode in series with each cmim adds more lag than it
       removes. The uncompensated triode lag of 0.045 to 0.1 rad caps the
       image rejection at 25 to 28 dB.
     - fatal
     - Fixed compensation sized from Type-II AC sweeps at the balance code of
       every corner and both temperature ends. The triode takes most of the
       branch resistance.
     - filter_ac prints ``e_rad`` and ``irr_db`` at the balance code. Rows
       image_rejection and image_rejection_mismatch.
   * - 3
     - Taps ratiometric to vdd need 34 to 115 codes to keep 0.2 dB steps over
       the corners, against 26 between the spare codes.
     - fatal
     - The string is stacked on a diode-connected replica of the triode, so a
       code sets overdrive.
     - tuning prints ``spare_low``, ``spare_high`` and ``step_max_db`` at every
       corner and both temperature ends (rows range_low and range_high).
   * - 4
     - The free-running bench clock keeps about 23 flip-flops drawing 70 to
       120 uW after done, against 150 uW in all.
     - fatal for power
     - The logic gates its own clock with the kit's clock-gate cell once done
       is set. rst_n reopens it.
     - The logic bench's case clock_gated_after_done checks that no gated
       clock edge and no register change follow done. The flow bench's power
       estimate after done is 1.8 uW at typical, with the synchroniser on the
       gated clock (power_done_total_uw goal).
   * - 5
     - A hold capacitor connected for one cycle keeps 13 to 18 % of the
       previous decision, so the search ends 1.1 to 1.4 codes off.
     - serious
     - Each hold capacitor tracks the detector through its whole select phase
       and is the low-pass capacitor.
     - The resolution bench makes each 0.1 dB decision right after a 3 dB
       decision the other way.
   * - 6
     - The trapezoidal method with 6 ps steps warps every reactance at 8 GHz by
       0.76 % and moves the transient balance by 0.066 dB.
     - serious
     - The calibration transient runs at a 6 ps maximum step with its tone
       prewarped, so that the trapezoidal rule puts it at 8 GHz, and the
       residual imbalance is measured at the final code with a 1.5 ps step.
       The resolution bench drives I and Q through one path and runs at 10 ps.
     - ``make step-check``: Type-I transients at the typical balance code at
       6 ps prewarped, 3 ps and 1.5 ps, each compared with the AC imbalance
       (see Transient step check in the datasheet).
   * - 7
     - Detector noise at the 50 mV tone is about 0.053 dB at 3 sigma on the
       I-Q difference, against a 0.03 dB budget line.
     - serious
     - The last SAR decision and the rounding decision track for 7 cycles.
     - The .noise estimate of the decision's input-referred noise, recorded as
       an estimate. The first landing gave 0.91 dB one sigma at the lowest
       pair level. After finding 15 it is 0.034 to 0.043 dB (noise testbench,
       clean-clone sign-off run of commit 821388e), so this finding stays
       open with the decision_noise row in the pending list.
   * - 8
     - With the balance above the range all decisions go up, c = 31, and
       rounding to c + 1 wraps to code 0 with the triode off.
     - serious
     - At c = 31 the rounding decision keeps 31.
     - The logic bench's cases comparator_held_high, comparator_held_low,
       balance_above_range and rounding_up_30_6 (logic_bench row).
   * - 9
     - Near threshold the balance moves 0.06 dB/mV of filter common mode and
       0.03 dB/mV of supply after calibration.
     - serious in use
     - 0.05 dB of d is kept for the tone level, the threshold-referenced string
       lowers the supply term, and the datasheet gives the allowed drift.
     - tuning prints ``cm_db_per_5mv`` and ``vdd_db_per_5mv``.
   * - 10
     - A single triode instance has about 3 % on-resistance sigma because the
       kit draws length mismatch per instance.
     - serious
     - Every triode is 8 or more separate instances.
     - Row image_rejection_mismatch, 20 samples.
   * - 11
     - A fixed phase correction leaves e = 0.0275 rad at the corner ends when
       the lag spans 0.045 to 0.1 rad, which gives 34 dB with the budgeted d.
     - serious
     - e is measured at the balance code of every corner and temperature end
       before layout. Compensation switched by the upper code bits is the
       fallback where a fixed one cannot hold 0.012 rad.
     - filter_ac ``e_rad``. With a fixed 12 fF bypass cmim across each resistor
       branch, e stayed within 0.006 rad at the balance code of all seven
       tuning cases (filter_ac decks at each case, schematic), so no switched
       compensation was needed.
   * - 12
     - The mismatch row at the ideal AC balance code hides the calibration
       error, so it accepts twice the mismatch that the budget allows.
     - serious
     - filter_ac evaluates each sample's Type-II image rejection with the gate
       set for 0.25 dB of Type-I imbalance to either side and reports the
       worse.
     - Row image_rejection_mismatch.
   * - 13
     - The mixers stay joined to the quadrature ports during calibration. A
       low mixer output impedance lowers the pair level by up to 0.45 and
       doubles the effect of comparator offset.
     - serious
     - The port table states the mixer output impedance during calibration.
       The calibration, tuning and filter_ac benches keep it connected and
       the resolution bench is driven at the lowest resulting pair level.
     - Rows resolution and resolution_mismatch. The lowest pair level near
       balance is 0.155 of the tone (Type-I code sweep at the slow corner with
       the mixer and detector loads), and the 100 mV tone is driven at 0.20,
       the highest. At the lowest level a hold offset from charge injection
       first failed the resolution row. With dummy switches, holds cleared to
       ground and hold switches that open before the other closes, every
       nominal decision and every decision of the 20 mismatch samples is
       right (clean-clone sign-off run of commit 821388e).
   * - 14
     - Warming after done detunes the held code, because the replica tracks
       threshold but not mobility. No bench held the code while the
       temperature moved.
     - serious in use
     - The DAC string carries the bias pin current on a stack of two
       diode-connected devices that follows the triode over temperature.
       tuning holds the code and moves the temperature, and the datasheet
       gives the temperature change after which calibration must be restarted
       with rst_n.
     - tuning prints ``drift_db_per_10k``.

   * - 15
     - At the lowest pair level (7.75 mV differential peak) a 0.1 dB step
       reaches the holds as 0.22 mV against 3.2 mV rms of detector baseband
       noise, 0.91 dB one sigma per decision. The resolution rows passed only
       because the transient is noiseless.
     - fatal in silicon
     - RF gain ahead of the rectifier, holds that integrate over the whole
       track phase and are cleared before each decision, and a quieter input
       stage.
     - The noise testbench prints ``noise_db`` at every corner (project row
       decision_noise). The resolution testbench runs ``.noise`` first and adds
       seeded noise of that size to its transient, so rows resolution and
       resolution_mismatch judge a noisy decision. The estimate is 0.034 to
       0.043 dB, not yet the 0.033 dB target, and stands in the pending list
       with its attempts (clean-clone sign-off run of commit 821388e).
   * - 16
     - The string sits on two stacked diode-connected devices, so a code follows
       the threshold twice. Crossed corners calibrate to code 0 or 31 with 0.6
       to 0.9 dB of residual and 25 to 29 dB of image rejection.
     - fatal
     - One replica of the triode with its source at a common-mode sense of the
       quadrature ports, at many times the string current.
     - signoff/crossed.toml (tuning and filter_ac at the crossings that bound
       the range, rows range_low, range_high, tuning_step and
       image_rejection), and the sweep of every crossing in the Tuning DAC and
       bias document.
   * - 17
     - The tuning gate is referenced to vss while the triode source sits at the
       mixers' common mode, so 5 mV of common mode moves the calibrated balance
       by 0.43 dB.
     - serious in use
     - The replica source follows the ports' common mode, so every tap does.
     - Row common_mode_tolerance (tuning ``cm_mv_for_0p1db``, 10 mV or more).
   * - 18
     - The string was about 6 kohm against the 20 kohm that the specification
       asks.
     - specification
     - A string of 20 kohm or more carrying only the current that its span
       needs.
     - Row string_resistance (tuning ``string_kohm``).
   * - 19
     - CI took 63 minutes on 8 cores, more than a 2-core machine can finish in
       120 minutes.
     - serious for the project
     - Each bench runs at the step that its accuracy needs, and one-time
       checks (the transient step check, calibrations at the crossings) are
       make targets with recorded results.
     - The README's table of run times, from ``benches/run_times.py`` after
       the clean-clone run. That run took 278 CPU minutes (40 minutes on 8
       cores), so the budget is not met yet.
   * - 20
     - Type-I and Type-II lose the same between the mixers and a 100 ohm IF
       termination. Type-II gains only into an IF load that is small against
       the filter impedance.
     - stretch
     - None. The datasheet states the terminations.
     - filter_ac ``il_gain_db`` (stretch row insertion_loss_gain).
   * - 21
     - A replica at the string current is either too narrow for its mismatch
       or so wide that it runs in weak inversion and spreads the crossed
       balance over more codes than the range holds.
     - fatal
     - The replica carries many times the string current and a matched sink
       at the sense node takes it back.
     - Row code_spread (20 mismatch samples, one sigma) and the crossed rows.
       tuning prints ``drift_db_per_10k``.
   * - 22
     - Mirrors taken from a replica whose source sits at the common mode carry
       58 to 116 uA and follow the mixers' common mode.
     - fatal
     - The ibias pin feeds an NMOS reference diode to vss, the reference of
       every mirror.
     - Rows detector_bias, comparator_bias and bias_off_after_done (bias
       operating point at every corner, common mode 0.25, 0.30 and 0.35 V).
   * - 23
     - A 20 kohm string driving 0.7 pF of triode gates settles a jump of 8
       codes in about 55 ns, after the 40 ns I phase.
     - serious
     - A low-impedance string feed and a bench on the real gate load.
     - Row gate_settling (DAC testbench on the filter's gates, start-up, the
       largest jumps and one-code steps, at every corner).
   * - 24
     - Even an ideal integrate-and-reset over 70 ns leaves 0.027 to 0.042 dB
       of RF noise, so the decision target needs a quieter RF input as well.
     - fatal as planned
     - Integration over the whole track phase and RF input noise near
       4.5 nV/sqrt(Hz) referred to the tone source.
     - The noise testbench prints the RF part and the total at every corner.
   * - 25
     - The plan's own CI budget came to 221 CPU minutes against 200.
     - serious
     - The budget is rebuilt from measured run times.
     - The README's table of run times.
   * - 26
     - At ss, 1.08 V, 85 C with rppd bcs and cmim wcs the detector's
       conversion to the holds is 2.8 V/V against 22 V/V at tt, and the whole
       calibration ends at code 24 against 28 with 0.72 dB and 27.1 dB. With
       the passives typical the same point gives 0.56 V/V.
     - fatal at those points
     - The RF and output tails are mirrored from a PTAT current (two Widlar
       cells off the bias mirror), the RF bases sit on a vbe-referenced
       level, and the holds integrate through 21 kohm. The conversion is
       12.0 to 12.9 V/V at the hot low-supply points against 22.0 V/V at tt,
       and the whole calibration ends within one code of the AC code there.
       The decision noise there, 0.036 to 0.037 dB, stands in the pending
       list.
     - signoff/crossed.toml holds the four hot low-supply points (ss at
       1.08 V and 85 C with the passives typical, with rppd bcs and cmim wcs
       and with rppd wcs and cmim bcs, and sf at 1.08 V and 85 C) with the
       noise testbench's rows detector_gain and decision_noise and the
       readout testbench's offset rows. ``make calibrate-crossed`` runs the
       whole calibration there, recorded in the datasheet.
   * - 27
     - The comparator's series caps load the detector output for about 100 ns
       after each of its steps, so hold_q starts behind hold_i: 0.9 mV toward
       I at tt, 1.5 mV at the hot crossing, and several millivolts in the
       4-cycle decisions, which the model had to learn separately.
     - serious
     - The holds are cleared together onto ``level``, the output of a
       follower of the detector output in the samplehold, and the
       comparator's caps auto-zero on the same node, so no phase starts by
       charging a load from the detector output. A quiet-output testbench
       holds the holds' own offset (rows hold_offset and hold_offset_short),
       and the model lost its separate 4-cycle offsets.
     - Rows readout_offset and readout_offset_short (0.02 dB, 7-cycle and
       4-cycle decisions) at the locked corners and the hot low-supply points,
       rows hold_offset and hold_offset_short at the locked corners, and rows
       resolution and resolution_mismatch.
   * - 28
     - 4.34 mW of analog and 0.29 mW of routed logic come to 4.63 mW while
       calibrating at tt, against 4.5 mW. The detector's dummy input pair
       draws 1 mA only to load the parked pair.
     - serious, binding
     - The SAR's registers are clocked through gates that open only where
       they change (130 uW of routed logic while calibrating against 289 uW),
       and the dummy input pair became a passive copy of the input's
       admittance at 8 GHz, which also brought the two mux states closer.
     - The power goals of the specification (power_calibrating_total_mw,
       power_done_total_uw), and the goals of the project's own at 4.0 mW and
       130 uW. filter_ac's ``mux_shift_db`` holds the dummy to the active
       input.
   * - 29
     - With the code held, 0.1 dB of Type-I imbalance follows 9.4 mV of vdd,
       8.8 mV of filter common mode or 17 K, so the datasheet asks for a new
       calibration after 15 K.
     - serious in use
     - The span from the string top to the replica gate held by an error
       amplifier, and the replica current and the span reference on one
       temperature coefficient. Not built yet.
     - Tuning rows on the vdd (60 mV), common-mode (20 mV) and temperature
       (50 K) changes for 0.1 dB at every locked corner at -20 and 85 C. Not
       built yet; common_mode_tolerance stands in the pending list.
   * - 30
     - The crossings put the balance at codes 2.52 and 28.29 while the code
       spread over mismatch is 1.58 codes sigma, so about one part in twenty
       has its balance beyond the last code there.
     - serious for yield
     - A replica with the area for 1 code sigma, paid for with the power
       saved after done. Not built yet.
     - Row code_spread (pending) and the crossed range rows.
   * - 31
     - The same commit took 173 CPU minutes on the clean clone and 454 on
       another machine, against a 120-minute limit on whichever runs CI.
     - serious for landing
     - The total measured on the clean clone is to stay within 200 CPU
       minutes whatever is added. Not met: 275 CPU minutes on commit
       0b9eb05, mostly in the locked calibration and resolution rows (see the
       design failure note CI over its CPU budget).
     - The README's table of run times from the final clean-clone run.
   * - 32
     - A process id file was committed at the project's root.
     - minor
     - Removed, and ``*.pid`` is in .gitignore.
     - None beyond reading the tree.
   * - 33
     - The logic drives every analog control input through an ideal bridge
       with 100 ps edges and no supply current, so the edges, kickback and
       driver current at the mode switches, the mux and the holds are not
       those of the routed SAR's cells.
     - serious
     - Between each bridge and its analog input, the standard cell that
       drives that pin in the routed SAR, as transistors on the IP's supply.
       Not built yet.
     - The calibration, resolution and dac_settling testbenches with those
       drivers, and the readout offset rows. Not built yet.
   * - 34
     - At 1.08 V and -20 C the string's top sits about 70 mV below vdd, where
       no cascode or weak-inversion feed holds its current.
     - serious
     - An error amplifier that holds the span against a reference from ibias
       and a matched rppd, with 30 dB of loop gain at 1.08 V and -20 C. Not
       built yet.
     - The vdd and common-mode tuning rows at slow and -20 C, and the loop's
       stability and start-up rows. Not built yet.
   * - 35
     - 4.5 nV/sqrt(Hz) at the tone source needs 1.5 to 2.5 mA even in an
       ideal input pair, while the mux switches and the filter resistors add
       noise that the pair does not divide.
     - serious
     - The mux switches are 20 um wide and the holds integrate through
       21 kohm, which leaves an RF part of 0.021 to 0.023 dB at the locked
       corners and 0.026 dB at the hot points. Raising the lowest pair level
       through the filter's impedance level is the remaining lever, and it
       reopens the drawn filter. Not built yet.
     - The noise testbench's RF part and total (row decision_noise) at every
       locked corner and hot low-supply point.
   * - 36
     - A code found at -20 C with 0.1 dB of residual, plus 105 K of drift at
       0.1 dB per 50 K, plus 0.05 dB of large-signal term, gives 32.8 to
       34.0 dB, so a 50 K drift figure alone does not keep 35 dB over the
       temperature range.
     - serious for the datasheet
     - The datasheet states the temperature change after which a new
       calibration is needed, from the residual at calibration and the
       measured drift. Not built yet.
     - The tuning temperature row and the datasheet's interval. Not built
       yet.
   * - 37
     - Drawn cells in configurations of their own would add about 30 CPU
       minutes of DRC, LVS and extraction before parasitics grow the two long
       transients.
     - serious
     - Every drawn cell joins core.toml with one row on a seconds-long bench,
       and the extracted calibration's cost is measured after the DAC is
       drawn. Not built yet.
     - The README's table of run times. Not built yet.
   * - 38
     - One rest cycle before each of the twelve track phases puts done at
       0.805 us and still leaves most of a 100 ns memory.
     - minor
     - Removed from the readout options.
     - Row done_time.
   * - 39
     - The hold integrates its whole phase, so a gate that reaches a quarter
       step only at the end of the I phase after a jump of 8 codes biases that
       decision by about 1.1 codes.
     - serious
     - The gate error averaged over each I and Q phase held to a quarter step.
       Not built yet.
     - dac_settling's phase-averaged error for the start-up, the largest jump
       and one-code steps at every corner. Not built yet.
   * - 40
     - With the string current's coefficient chosen at code 15, code 2 drifts
       0.1 dB in 11 K and code 29 in 29 K.
     - serious
     - The replica current and the span reference on one coefficient near
       T^1.5, with the passives' coefficients counted. Not built yet.
     - The tuning temperature row at codes 2, 15 and 29 at both temperature
       ends. Not built yet.
   * - 41
     - A 100 ns restart reset leaves the tuning gate a step below its tap at
       the first decision, which then misreads 0.1 dB.
     - serious
     - Restart needs rst_n low for 2 us.
     - Datasheet, Operation. No testbench restarts.
   * - 42
     - With open mixers the DAC sense's net current lifts the Q ports 10 mV
       through the centre resistors, moving the balance two codes.
     - serious
     - Sense on the I ports only.
     - Row image_rejection_open_mixers.
   * - 43
     - After a power-up the floating holds start 0.3 V below the detector
       output, and the first decision misreads 0.1 dB.
     - moderate
     - Reset is the first clear, with the mux on I.
     - Row power_up_resolution at tt.

The first plan asked for a dummy switch against the leak of an off switch from
ifp into A2. A4 carries the opposite leak, so the Type-I balance does not move
and the requirement was dropped.
