Design review
=============

The architecture was reviewed before design work by reviewers who saw only the requirements and the plan. They worked concrete cases through it at the worst corner and reported the faults they could show. A second review of the plan added three cases (S1 to S3). The first loop on transistors was then reviewed as netlists, benches and waveforms (R1 to R14), and the changes that followed were reviewed again (C1 to C5). Each fault below is fixed in the plan or the circuit, and the last column names the test or run that covers it now. Where nothing covers it yet, the row says so, and the part stands in ``signoff/pending``. CI run 6 is the clean-clone ``bash .ci/run`` of commit 833ccbd, and CI run 3 that of commit 43326a9; both ended ``SIGNOFF OPEN``. Figures of the divide-by-two and the ``lock`` bench come from CI run 6, the others from CI run 3, whose blocks and decks they share.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band search counted ``fb`` in 64-cycle windows with a free start phase. One count is 1.56% (2.2 band steps) and reads ±1, so the search ends up to 3.2 steps off, and at ss that band can't reach 7.68 GHz inside the window.
     - serious
     - Each window starts by releasing the feedback divider on a reference edge, and a Gray-coded count is sampled at its end.
     - Nothing yet. The logic and its bench are not built (pending ``logic``).
   * - 2
     - An exact search still leaves up to one step (54 MHz at ss) to be reached inside ±0.27 V, where Kvco falls to 0.4 of its mid value. A DC-coupled varactor puts its C-V step outside the window.
     - serious
     - ``vtmon`` flags vtune outside vmid ± 0.15 V and the sequencer steps the band toward vmid. The varactor is AC-coupled with its C-V midpoint at vmid.
     - ``vco`` bench prints Kvco at vmid and at both window edges at every corner (window average 0.85 to 0.89 of the mid value). The varactor is AC-coupled with its C-V midpoint at vmid. ``vtmon`` trips at vmid +148/-151 mV at tt in its bench. The model run with the lock point a full step off is not built (pending ``model``).
   * - 3
     - The first loop values gave 6.3 MHz of bandwidth, and 8.3 MHz at 1.3 times the loop gain.
     - serious
     - Icp 250 µA, Kvco 300 MHz/V, R 9.3 kΩ, C1 24 pF, C2 1.2 pF give 5.2 MHz, and the rows hold from 0.58 to 1.49 times the gain.
     - The ``lock`` bench closes the loop with these values on transistors. The model rows and the test at 0.6 and 1.45 times the gain are not built (pending ``model``).
   * - 4
     - A 6.8 to 8.6 GHz bank steps 0.80% at ss, so 30% overlap needed a flatter varactor than a MOS varactor gives.
     - serious
     - Bank of 7.0 to 8.4 GHz (0.59% a step at tt, 0.65% at ss), Kvco 300 MHz/V at mid and 70% of that averaged over the window.
     - ``vco`` bench rows ``osc_margin_low``, ``osc_margin_high`` and ``osc_band_overlap`` at every corner.
   * - 5
     - The Gilbert cell loads its two ports unequally, and swapping them moves 2 to 3.5° between I and Q.
     - serious
     - Four identical sense buffers, always on, feed ``iqdet``. ``swap``, ``sel`` and ``en`` sit behind them.
     - ``iqdet`` bench prints the change of each output's load between swap states (0.0013 fF at tt). The ``iq`` bench, which must show under 0.05° between swap states at the mixer load, is not built (pending ``iq``).
   * - 6
     - The detector tapped the divider, so the skew of the two ``cml_buf`` chains was never trimmed.
     - serious
     - The sense buffers tap the ``cml_buf`` outputs at the mixer load.
     - The top level connects ``iqdet`` to the mixer-load nodes. The ``iq`` rows with mismatch are not built (pending ``iq``).
   * - 7
     - A slow loop stepping on one swap state walks back to that state's trip code, so the comparator offset returns.
     - serious
     - The slow loop alternates ``swap`` on every decision and steps only when both decisions agree.
     - Nothing yet (pending ``logic`` and ``iq``).
   * - 8
     - A 20 ps step was too small to compare model and transistors, and 500 ns too short at 0.7 times the gain.
     - serious
     - A 100 ps step, 600 ns of settling, the model started from the transistor run's own state, and lock judged on a band 2 ps wide over the last 20 cycles.
     - ``lock`` bench (transistor part). The model comparison is not built (pending ``model_agreement``).
   * - 9
     - Two ``cml_buf`` at 7.0 mA can't give 40 ps edges into 150 fF.
     - minor
     - 9.5 mA for the two, 25.2 mW in all.
     - ``cml_buf`` bench prints its edges, which at 43 to 50 ps over the three corners still miss the 40 ps target. The ``power`` row is not built (pending).
   * - 10
     - The runs came to about 45 minutes of CI, and 68 with faults rerunning long rows.
     - minor
     - Faults aimed at short benches. The ``lock`` run is timed first, and the two-run form is used past 30 minutes a corner.
     - The ``lock`` bench prints its CPU time. CI time is recorded in the README.
   * - 11
     - A reset pulse of 120 to 200 ps can't come from kit flip-flops.
     - minor
     - Target 250 to 500 ps.
     - ``pfd`` bench (354 ps at tt, 497 ps at ss, 257 ps at ff).
   * - 12
     - The divider was sized below its own input limit, and the paper's eq. 1 understates R_on when the oscillator drives the gates.
     - minor
     - f0 = 4.45 GHz, R_on from a bench driven by the oscillator's waveform at ss.
     - ``div2`` range bench at 8.9 GHz input at ss, and the sizing checks written beside the devices.
   * - 13
     - One duty code couldn't correct I and Q apart, and the duty legs moved the trimmed I/Q spacing.
     - minor
     - Separate ``trim_duty_i`` and ``trim_duty_q``, and a second ``trim_iq`` pass.
     - The divider has both duty trims and its bench shows their range. The second pass is logic (pending ``logic``).
   * - 14
     - Cold lock would pass 10 µs only with short counting windows.
     - minor
     - Exact 64-cycle windows, cold lock budgeted at 6 µs.
     - Nothing yet (stretch row ``cold_lock_time``, pending ``model``).
   * - S1
     - The running trim ignores any drift smaller than the detector's raw offset. With 3° of raw offset and a 2° drift after the first search, the two swap decisions disagree and the slow loop never steps.
     - serious
     - ``iqdet`` gets an offset trim. When the two sign-corrected decisions disagree the slow loop steps the offset trim toward balance, and when they agree it steps the I/Q code. A logic case has an offset and a later drift.
     - Nothing yet. ``iqdet`` has no offset trim, and the logic is not built (pending ``iq_offset_trim`` and ``logic``).
   * - S2
     - Lock detection samples the Gray count of ``fb`` on ``clk``, which in lock has its edges near those of ``fb``. Over corners the two clock paths cross the sampling flop's aperture, windows count 63 or 65, and a good loop reports loss of lock.
     - serious
     - Lock detection captures the Gray count on the falling edge of ``ref``, half a period from the ``fb`` edges, with its transfer to ``clk`` constrained. Band search keeps its own sampling.
     - Nothing yet (pending ``logic``).
   * - S3
     - ``swap`` acted after the sense buffers, so their skew (1.1° for 0.8 ps) shifted both trip codes the same way and survived the averaging.
     - serious
     - ``swap`` acts ahead of the sense buffers and exchanges the paths that I and Q take. Every output keeps one on switch, one off switch and one active buffer, so its load doesn't change.
     - ``iqdet`` is built this way, and its bench shows the decision flip sign with ``swap``. The ``iq`` bench with sense-buffer mismatch is not built (pending ``iq``).
   * - R1
     - At ss the divide-by-two in the whole IP settled into a balanced state and never divided. Differential kicks of 50 to 243 mV died out, so the state is attracting. The tank's common-mode rise at start-up reached the high-impedance ``pbias`` node of the loads, and the weak loads at ss and 125 °C let the chain lock up in common mode.
     - serious
     - ``pbias`` comes from a PMOS diode fed by a mirror of the tail reference (about 3 kΩ), so it follows the PMOS threshold and is stiff. The holding loads M1/M4 take no clock and are plain mirrors of ``pbias``, so R_on,14 stays high in the latching half. With the clock on them they were strongest exactly when the latch had to regenerate, and the balanced state escaped too slowly at ss. For 15 to 24 ns after ``en``, a 160 µA boost into a diode of its own brings ``vbias`` up with the oscillator's fast start and legs at four times the current give ``pbias`` five times its g_m, then a timer hands both back to the reference diodes. The load-gate resistors are 3 kΩ, so the load gates recover within a few ns from the tank's common-mode fall at wake-up, which through 16 kΩ had held the division back for 34 to 45 ns. The feedback CML divider and its dummy load I and Q with about 16 fF each, since 16 µm clock pairs (about 33 fF) left the balanced state stable at ss again.
     - Rows ``div2_wakeup`` (``wakeup_tb``, oscillator and divider from ``vco_en`` with their loads' noise, every corner, at most 25 ns: 15.6, 19.5 and 13.4 ns at tt, ss and ff; 42.8, 51.9 and 37.4 ns with the 16 kΩ load-gate resistors in CI run 3) and ``div2_balanced_escape`` (``div2_kick_tb``, the divider started balanced at full swing, every corner: 1.35, 2.65 and 1.09 ns), and ``lock_every_corner`` (met at tt, ss and ff), all in CI run 6. The disabled state is in ``div2_tb`` (9 to 66 nA with the clock stopped, ``signoff sim`` at each corner).
   * - R2
     - With ``ref`` and ``fb`` aligned the pump netted +0.84 µA on vtune at tt, a static phase error of -18 ps. The detector's true outputs were 22 ps wider than their complements, and the switches injected charge.
     - serious
     - Each steering pair is driven from matched complementary stages (a cross-coupled inverter pair on ``up``/``upb`` and ``dn``/``dnb``). The pump's dummy-node and replica amplifiers are folded cascodes with complementary input pairs, which hold their nodes within 2.2 mV of ``vout``, and each steering switch has its own driver, the down pair inverted so that both pairs switch in the same order.
     - Row ``pump_static_error`` (``offset_tb``, every corner, at most 5 ps: 1.64, 2.35 and 1.47 ps at tt, ss and ff in CI run 3; 4.6 ps at slow-cold). The ``lock`` bench's settling run prints ``phase_error_ps`` at every corner (-13.9, -5.8 and -10.1 ps at tt, ss and ff in CI run 6), which holds the oscillator's vtune current and the detector's share as well as the pump's.
   * - R3
     - S10 > S56 held only near the centre codes, and the legs loaded the coupling capacitor, so the regeneration tail's clock fell with the code. At ss the duty codes 0 and 31 gave I periods alternating between 274 and 247 ps.
     - serious
     - M10 widened to 2.8 µm, M1/M4 to 4.4 µm, the tail legs lengthened to 1.0 µm, and the coupling capacitors resized, so the size order and g_m,56·R_on,14 > 1 hold at codes 0, centre and full scale at every corner.
     - ``div2_tb`` at codes 0, centre and full scale of each trim at tt, ss and ff prints the size order, g_m,56·R_on,14 and the largest step between successive periods (0 failed checks at tt, ss and ff, largest period step under 0.01 ps, ``signoff sim signoff/alcove.toml div2_tb`` on the divider of the second round). It has no row yet, because it takes about 4 CPU minutes a corner.
   * - R4
     - The varactor gates peaked at 1.47 V at tt and 1.52 V at ff.
     - serious
     - The limit is the 1.65 V for VGS at 125 °C of the SG13G2 Process Specification (section 2.1, NMOS), applied to gate-to-bulk as well. The faster varactor bias keeps the settled peaks below it.
     - ``vco`` bench prints ``varactor_peak_gc_v`` and ``varactor_peak_gb_v`` at every corner (1.52, 1.44 and 1.58 V gate to bulk at tt, ss and ff in CI run 6). No row judges them yet.
   * - R5
     - The ``vco`` bench used an ideal 20 µA and 106 fF loads, and several block decks used ideal bias sources.
     - serious
     - The ``vco`` bench takes its bias from the ``bias`` block and loads the tank with the divide-by-two and its loads. ``cp_tb``, ``cml_buf_tb``, ``cml_div2_tb``, ``cml2cmos_tb``, ``offset_tb``, ``div2_tb``, ``div2_range_tb`` and ``wakeup_tb`` take their bias from the ``bias`` block and their loads from the next stage. ``cml_div2_tb`` drives the divider with a sine at the divide-by-two's own I swing.
     - The benches themselves. ``vco_tb`` and ``iqdet_tb`` still use an ideal 20 µA as quick design decks, and no row reads them.
   * - R6
     - Fifteen block decks have no row, so ``signoff run`` never runs them, and the README's block table came from a runner of the project's own.
     - serious
     - The runner is removed, and block decks are run with ``signoff sim``. Rows for each block's key figure are not written yet.
     - Partly: rows ``div2_wakeup``, ``div2_range_slow_cold``, ``div2_range_fast_hot_low``, ``div2_balanced_escape``, ``pump_static_error`` and the four ``feedback_*`` rows of the CML divider and ``cml2cmos`` run in CI. The other block figures have no row yet (pending ``block_rows``).
   * - R7
     - At ss the settling run released ``pfd_en`` 0.3 ns before the first reference edge, inside the detector's recovery, so the edge was missed and vtune fell to 0.16 V.
     - serious
     - Every bench releases ``pfd_en`` half a reference period ahead of the first reference edge it must answer. ``pfd_tb`` shows the recovery after ``en`` (an edge 222 ps after ``en`` is missed at ss, 372 ps is answered, 2.1 ns is answered at every corner). ``ctrl`` will release it the same way.
     - ``lock`` bench settling run prints its peak error and vtune range at every corner (peak error 109.7, 112.2 and 104.8 ps, vtune 0.614 to 0.680 V, 0.489 to 0.543 V and 0.650 to 0.715 V at tt, ss and ff in CI run 6). The logic bench is not built (pending ``logic``).
   * - R8
     - The lock bench's judgement had no test, figures were quoted from decks that were not committed, the settling run's figures were labelled as schematic, and the 600 ns transistor run had never finished.
     - minor
     - The judgement is in ``alcove/loopcheck.py``. The figures from uncommitted decks are dropped, and the oscillator's drift is shown by the bench's own hold run (``make lock-hold``). The fit run prints the levels of I, the CML divider and ``cml2cmos``, which a rerun outside the bench had first shown. The README labels the settling run as the model's. ``make lock-full`` was run at tt.
     - ``tests/test_loopcheck.py`` with hand-made edge lists in ``tests/cases`` (pull-in, wrong sign, growing error, miscount, release edge, garbled input). ``make lock-full`` at tt locked on commit d2347a6 (1.08 ps over the last 20 cycles, 8332 CPU seconds) and on commit 325163a (1.17 ps, 8173 CPU seconds), which differs from the present design only in the feedback divider's clock pairs; on the older commit 7f7dbc5 it had not (3.11 ps).
   * - R9
     - At slow-cold and fast-hot-low the divider only followed the clock, because the loads' fixed vdd/2 gate bias and the tails' mirror bias did not track each other.
     - serious
     - The same tracking bias as R1: the PMOS loads' gate is set by a diode fed from the tails' own reference. The feedback CML divider, which also stopped dividing at fast-hot-low and with ss transistors and best-case passives, has a tail per latch and a clock bias from a replica.
     - Rows ``div2_range_slow_cold`` (ss at -40 °C, 0.63% at 8.9 GHz) and ``div2_range_fast_hot_low`` (ff at 125 °C and 1.14 V, 0.22%) on ``div2_range_tb``, and ``feedback_divider_slow_cold`` and ``feedback_divider_fast_hot_low`` on ``cml_div2_tb`` (415 and 329 mV), all met in CI run 6. ``doc/crossings.rst`` holds every block at the four crossings.
   * - R10
     - The ``cml_buf`` output pair never fully switches, so its swing falls to 371 mV at fast-hot-low and 335 mV at ss.
     - serious
     - A redesign for 500 mV and 40 ps edges is planned.
     - Nothing yet. ``cml_buf_tb`` prints the swing and edges (493, 299 and 532 mV at tt, ss and ff, 285 mV at fast-hot-low, listed as ``cml_buf_swing``).
   * - R11
     - The detector's offset at ss (about 9 to 10 mV sigma, an estimate) exceeds the range of ``trim_iq`` in one swap state.
     - serious
     - A preamplifier or comparator for about 2 mV sigma and an offset trim applied before the first search.
     - Nothing yet (pending ``iq`` and ``iq_offset_trim``).
   * - R12
     - The detector nulls the spacing of pulse centres, which differs from the spacing of rising edges when the duty cycles differ.
     - serious
     - I/Q error is defined as the phase difference of the 3.84 GHz fundamentals at the mixer load, duty reported apart.
     - Nothing yet (pending ``iq``).
   * - R13
     - With ``vco_en`` low, ``cml_buf``, both ``cml_div2`` and ``cml2cmos`` still draw about 12 mA.
     - minor
     - An enable on each, driven by the sequencer.
     - Nothing yet (pending ``power``).
   * - R14
     - The whole 600 ns loop on transistors at tt did not lock: the phase error was still moving at -47 ps after 592 ns. In oscillation the oscillator drew an average of 3.8 µA through vtune.
     - serious
     - The current was the charge of the varactor following its AC-coupled gate bias back to ``vref`` after the swing built up. The gate resistors and the bias divider were made faster (1 kΩ, 83 µA), and the steady current is under 4 nA. The settling run's oscillator takes the vtune current and capacitance measured in the fit run at its corner, and the fit holds each vtune level long enough to settle and fits the remaining drift.
     - ``vco`` bench prints ``vtune_current_ua`` at every corner; ``lock`` bench prints the fit's ``vtune_current_ua``, ``vtune_capacitance_ff`` and ``fit_drift_mhz_per_us``; ``make lock-full`` at tt on commit d2347a6 locked (band 1.08 ps, mean -30.6 ps, peak 118.2 ps, 8332 CPU seconds), as it did on commit 325163a (1.17 ps, -31.0 ps, 8173 CPU seconds), and its error followed the settling run's shape about 16 ps below it through the tail. On commit 7f7dbc5 it had not locked (-39.9 ps and still settling after 600 ns). The hold run shows the oscillator within 0.12 MHz after 50 ns.
   * - C1
     - The released feedback divider gives an early edge and a long first period, so each band comparison is biased by about one band step.
     - serious
     - Reset only the TSPC stages, skip the early edge, and compensate the measured release latency.
     - Nothing yet (pending ``logic``). The ``lock`` bench already skips the early edge after the release (``alcove.loopcheck.steady_edge``).
   * - C2
     - The duty decision meant the same in both ``swap`` states, so the duty sensor's offset stayed in the mean code.
     - serious
     - ``swap`` also crosses the duty sensor's lines.
     - Nothing yet (pending ``iq``).
   * - C3
     - Starting the ten-cycle transistor run from ``vco_en`` would put the oscillator's start-up inside it and cost 14 to 23 more CPU minutes.
     - serious
     - The ten-cycle run starts with the oscillator enabled at its operating point, and at least its first 6 ns run with the detector held in reset, so the ten cycles begin from the oscillator's running common mode and swing. A restart from a saved state was tried and does not work in ngspice with the kit's models, whose internal nodes take no initial condition. The chain run with the same start gives the feedback edges, so no separate release run is needed. The wake-up bench alone shows the start from ``vco_en``.
     - ``lock`` and ``wakeup_tb`` benches.
   * - C4
     - A diode for ``pbias`` moves its DC level only by a few mV, so the fix of R1 was doubted.
     - open
     - The diode bias is kept. The wake-up bench showed that it was needed but not enough: the balanced state also needed the unclocked holding loads of R1.
     - ``wakeup_tb`` at every corner and ``div2_range_tb`` at the crossings (``div2_wakeup``, ``div2_range_slow_cold`` and ``div2_range_fast_hot_low`` met in CI run 6).
   * - C5
     - During relock the feedback edge is about 1.7 ns late, so lock is declared a window or more late.
     - minor
     - Follows from C1.
     - Nothing yet (pending ``logic``).
