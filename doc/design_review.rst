Design review
=============

The architecture was reviewed before design work by reviewers who saw only the requirements and the plan. They worked concrete cases through it at the worst corner and reported the faults they could show. A second review of the plan added three cases (S1 to S3). The first loop on transistors was then reviewed as netlists, benches and waveforms (R1 to R14), the changes that followed were reviewed again (C1 to C5), and the loop that locked at every corner was reviewed once more (R15 to R24). The drawn divide-by-two was reviewed last (R25 to R32), and R33 and R34 are faults of the I/Q trim found after it. Each fault below is fixed in the plan or the circuit, and the last column names the test or run that covers it now. Where nothing covers it yet, the row says so, and the part stands in ``signoff/pending``. CI run 12 is the clean-clone ``bash .ci/run`` of commit d038673, CI run 9 that of commit 2eff942, CI run 6 that of commit 833ccbd and CI run 3 that of commit 43326a9; each ended ``SIGNOFF OPEN``. Figures of rows come from CI run 9 where the row says so, and otherwise from the run named beside them.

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
     - The ``logic`` bench's ``cold`` case searches with the band table of each corner and the target at every band's centre, at every half-step and beyond both end bands (65, 65 and 96 targets at tt, ss and ff, none failed, the searched band within one of the nearest, in CI run 9). The ``model`` bench's cold start searches with the band curve fitted at each corner and finds the lock band of the fit at tt, ss and ff (bands 9, 12 and 5, CI run 12).
   * - 2
     - An exact search still leaves up to one step (54 MHz at ss) to be reached inside ±0.27 V, where Kvco falls to 0.4 of its mid value. A DC-coupled varactor puts its C-V step outside the window.
     - serious
     - ``vtmon`` flags vtune outside vmid ± 0.15 V and the sequencer steps the band toward vmid. The varactor is AC-coupled with its C-V midpoint at vmid.
     - ``vco`` bench prints Kvco at vmid and at both window edges at every corner (window average 0.85 to 0.89 of the mid value). ``vtmon`` trips at vmid +148/-151 mV at tt in its bench. The ``logic`` bench's ``centre`` case at ss moves the lock point a full step from the band's centre, and one centring step brings vtune back inside the window (0.561 and 0.526 V, CI run 9). In the ``model`` bench at ss (rows ``model_centring_ss``, ``_window_ss``, ``_locked_ss`` and ``_flag_ss``, CI run 12) the curve fitted at ss is shifted after the search so that the lock point lies a full band step above the band's centre, 0.161 V above vmid, where Kvco has fallen to 0.75 of its mid value. vtmon steps the band from 12 to 11, vtune ends 1.5 mV below vmid, and ``ctrl`` ends in LOCKED with no flag. At tt and ff a full step lands inside the window (``doc/model.rst``).
   * - 3
     - The first loop values gave 6.3 MHz of bandwidth, and 8.3 MHz at 1.3 times the loop gain.
     - serious
     - Icp 250 µA, Kvco 300 MHz/V, R 9.3 kΩ, C1 24 pF, C2 1.2 pF give 5.2 MHz, and the rows hold from 0.58 to 1.49 times the gain.
     - Rows ``loop_bandwidth`` and ``loop_phase_margin`` from the linear model with the parameters fitted at each corner: 5.65, 6.13 and 5.38 MHz and 63.6, 63.2 and 63.3° at tt, ss and ff (CI run 12). ``tests/test_loopmodel.py`` holds the plan's loop at 0.6 and 1.45 times its gain (3.09 and 7.68 MHz, 61.6 and 60.6°). The corners sit 1.1 to 1.2 times above the plan's gain.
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
     - The ``logic`` bench's ``slow`` case runs the slow loop of ``ctrl`` against a detector offset and a later drift, and checks the I/Q error at the mixers (CI run 9). The ``iq`` bench on transistors is not built (pending ``iq``).
   * - 8
     - A 20 ps step was too small to compare model and transistors, and 500 ns too short at 0.7 times the gain.
     - serious
     - A 100 ps step, 600 ns of settling, the model started from the transistor run's own state, and lock judged on a band 2 ps wide over the last 20 cycles.
     - Row ``model_agreement``: the behavioural loop, started from the ten transistor cycles' own vtune, filter state and oscillator frequency with their first error (105 to 112 ps), stays within 15.2, 15.6 and 12.0% of the step of the transistors at tt, ss and ff, the largest gap at the tenth cycle, where the model has corrected more (CI run 12). The recorded 600 ns transistor run at tt is compared in ``doc/model.rst``.
   * - 9
     - Two ``cml_buf`` at 7.0 mA can't give 40 ps edges into 150 fF.
     - minor
     - 9.5 mA for the two, 25.2 mW in all.
     - ``cml_buf`` bench prints its edges, which at 43 to 50 ps over the three corners still miss the 40 ps target. The ``power`` row is not built (pending).
   * - 10
     - The runs came to about 45 minutes of CI, and 68 with faults rerunning long rows.
     - minor
     - Faults aimed at short benches. The ``lock`` run is timed first, and the two-run form is used past 30 minutes a corner.
     - The ``lock`` bench prints its CPU time. CI time is recorded in the README. The layout fault ``fault_layout`` of ``signoff/div2.toml`` is caught by LVS, which reruns no bench (CI run 15, the clean clone of commit e08148a).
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
     - The divider has both duty trims and its bench shows their range. ``ctrl`` runs the searches of ``trim_iq``, ``trim_duty_i``, ``trim_duty_q`` and ``trim_iq`` again, which the ``logic`` bench's full calibrations check (CI run 9). The ``iq`` bench is not built (pending ``iq``).
   * - 14
     - Cold lock would pass 10 µs only with short counting windows.
     - minor
     - The windows of the band search are set by the measured release latency (C1, R20), 448 reference cycles at every bit.
     - A full calibration takes 20.6 µs in the ``logic`` bench at every corner (CI run 9), against the 6 µs of the plan's budget, because each window must hold its decision within 0.3 band step over the whole spread of the release latency (``doc/ctrl.rst``). It stands in ``signoff/pending`` as ``cold_lock_budget``. The stretch row ``cold_lock_time`` reads 15.47 µs in the ``model`` bench at every corner (CI run 12), against 10 µs.
   * - S1
     - The running trim ignores any drift smaller than the detector's raw offset. With 3° of raw offset and a 2° drift after the first search, the two swap decisions disagree and the slow loop never steps.
     - serious
     - ``iqdet`` gets an offset trim. When the two sign-corrected decisions disagree the slow loop steps the offset trim toward balance, and when they agree it steps the I/Q code. A logic case has an offset and a later drift.
     - ``ctrl`` steps ``trim_offset`` when the two sign-corrected decisions disagree and ``trim_iq`` when they agree. The ``logic`` bench's ``slow`` case has a 3° detector offset and a later 2° drift, and the slow loop brings the I/Q error to -0.08° (CI run 9). ``iqdet`` has no offset trim in transistors yet (pending ``iq_offset_trim``).
   * - S2
     - Lock detection samples the Gray count of ``fb`` on ``clk``, which in lock has its edges near those of ``fb``. Over corners the two clock paths cross the sampling flop's aperture, windows count 63 or 65, and a good loop reports loss of lock.
     - serious
     - Lock detection captures the Gray count on the falling edge of ``ref``, half a period from the ``fb`` edges, with its transfer to ``clk`` constrained. Band search keeps its own sampling.
     - ``ctrl`` captures the Gray count on the falling edge of ``ref_clk`` for lock detect. The ``logic`` bench's ``phase`` case glides the static phase error from -1.84 to +1.85 ns at three ``refdiv`` delays on a synthesised netlist whose flip-flops take data inside their aperture as old or new at random, with no false loss of lock (CI run 9), and ``fault_logic``, which moves the capture to the rising edge, is caught by it. The flow's timing of the crossing is not built (pending ``flow``).
   * - S3
     - ``swap`` acted after the sense buffers, so their skew (1.1° for 0.8 ps) shifted both trip codes the same way and survived the averaging.
     - serious
     - ``swap`` acts ahead of the sense buffers and exchanges the paths that I and Q take. Every output keeps one on switch, one off switch and one active buffer, so its load doesn't change.
     - ``iqdet`` is built this way, and its bench shows the decision flip sign with ``swap``. The ``iq`` bench with sense-buffer mismatch is not built (pending ``iq``).
   * - R1
     - At ss the divide-by-two in the whole IP settled into a balanced state and never divided. Differential kicks of 50 to 243 mV died out, so the state is attracting. The tank's common-mode rise at start-up reached the high-impedance ``pbias`` node of the loads, and the weak loads at ss and 125 °C let the chain lock up in common mode.
     - serious
     - ``pbias`` comes from a PMOS diode fed by a mirror of the tail reference (about 3 kΩ), so it follows the PMOS threshold and is stiff. The holding loads M1/M4 take their clock from ``ckb``, the load gates' phase, through a coupling capacitor of their own (14 fF) onto a gate node tied to ``pbias`` through 15.4 kΩ, so they are weakest in the latching half (R15). For 15 to 24 ns after ``en``, a 160 µA boost into a diode of its own brings ``vbias`` up with the oscillator's fast start and legs at four times the current give ``pbias`` five times its g_m, then a timer hands both back to the reference diodes. The load-gate resistors are 5.98 kΩ, so the load gates recover within a few ns from the tank's common-mode fall at wake-up, which through 15.4 kΩ had held the division back for 34 to 45 ns. The feedback CML divider and its dummy load I and Q with about 16 fF each, since 16 µm clock pairs (about 33 fF) left the balanced state stable at ss again.
     - Rows ``div2_wakeup`` (``wakeup_tb``, oscillator and divider from ``vco_en`` with their loads' noise, every corner, at most 25 ns) and ``div2_balanced_escape`` (``div2_kick_tb``, the divider started balanced at full swing, every corner), and ``lock_every_corner``, all in CI run 9 with the README's figures. The disabled state is in ``div2_tb`` (``signoff sim`` at each corner).
   * - R2
     - With ``ref`` and ``fb`` aligned the pump netted +0.84 µA on vtune at tt, a static phase error of -18 ps. The detector's true outputs were 22 ps wider than their complements, and the switches injected charge.
     - serious
     - Each steering pair is driven from matched complementary stages (a cross-coupled inverter pair on ``up``/``upb`` and ``dn``/``dnb``). The pump's dummy-node and replica amplifiers are folded cascodes with complementary input pairs, which hold their nodes within 2.2 mV of ``vout``, and each steering switch has its own driver, the down pair inverted so that both pairs switch in the same order.
     - Row ``pump_static_error`` (``offset_tb``, every corner, at most 5 ps: 1.64, 2.35 and 1.47 ps at tt, ss and ff in CI run 3; 4.6 ps at slow-cold). The ``lock`` bench's settling run prints ``phase_error_ps`` at every corner (-13.9, -5.8 and -10.1 ps at tt, ss and ff in CI run 6), which holds the oscillator's vtune current and the detector's share as well as the pump's.
   * - R3
     - S10 > S56 held only near the centre codes, and the legs loaded the coupling capacitor, so the regeneration tail's clock fell with the code. At ss the duty codes 0 and 31 gave I periods alternating between 274 and 247 ps.
     - serious
     - M10 widened to 2.8 µm, M1/M4 to 4.4 µm, the tail legs lengthened to 1.0 µm, and the coupling capacitors resized, so the size order and g_m,56·R_on,14 > 1 hold at codes 0, centre and full scale at every corner.
     - ``div2_tb`` at codes 0, centre and full scale of each trim at tt, ss and ff prints the size order and the largest step between successive periods (0 failed checks at tt, ss and ff, ``signoff sim`` on commit daad93d). It has no row yet, because it takes about 2.5 CPU minutes a corner (pending ``block_rows``). g_m,56·R_on,14 at the running divider's balanced point has the row ``div2_regeneration`` (R16).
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
     - Partly: rows ``div2_wakeup``, ``div2_range_slow_cold``, ``div2_range_fast_hot_low``, ``div2_balanced_escape``, ``div2_regeneration``, ``pump_static_error``, the four ``feedback_*`` rows of the CML divider and ``cml2cmos``, and the four rows of the feedback divider's release run in CI. The other block figures have no row yet (pending ``block_rows``).
   * - R7
     - At ss the settling run released ``pfd_en`` 0.3 ns before the first reference edge, inside the detector's recovery, so the edge was missed and vtune fell to 0.16 V.
     - serious
     - Every bench releases ``pfd_en`` half a reference period ahead of the first reference edge it must answer. ``pfd_tb`` shows the recovery after ``en`` (an edge 222 ps after ``en`` is missed at ss, 372 ps is answered, 2.1 ns is answered at every corner). ``ctrl`` changes ``pfd_en`` only on a falling edge of ``ref_clk``.
     - ``lock`` bench settling run prints its peak error and vtune range at every corner. Every case of the ``logic`` bench checks that ``pfd_en`` never changes within 1 ns of a rising reference edge and is never high with ``preset`` (CI run 9).
   * - R8
     - The lock bench's judgement had no test, figures were quoted from decks that were not committed, the settling run's figures were labelled as schematic, and the 600 ns transistor run had never finished.
     - minor
     - The judgement is in ``alcove/loopcheck.py``. The figures from uncommitted decks are dropped, and the oscillator's drift is shown by the bench's own hold run (``make lock-hold``). The fit run prints the levels of I, the CML divider and ``cml2cmos``, which a rerun outside the bench had first shown. The README labels the settling run as the model's. ``make lock-full`` was run at tt.
     - ``tests/test_loopcheck.py`` with hand-made edge lists in ``tests/cases`` (pull-in, wrong sign, growing error, miscount, release edge, garbled input). ``make lock-full`` at tt locked on commit d2347a6 (1.08 ps over the last 20 cycles, 8332 CPU seconds) and on commit 325163a (1.17 ps, 8173 CPU seconds), which differs from the present design only in the feedback divider's clock pairs; on the older commit 7f7dbc5 it had not (3.11 ps).
   * - R9
     - At slow-cold and fast-hot-low the divider only followed the clock, because the loads' fixed vdd/2 gate bias and the tails' mirror bias did not track each other.
     - serious
     - The same tracking bias as R1: the PMOS loads' gate is set by a diode fed from the tails' own reference. The feedback CML divider, which also stopped dividing at fast-hot-low and with ss transistors and best-case passives, has a tail per latch and a clock bias from a replica.
     - Rows ``div2_range_slow_cold`` (ss at -40 °C) and ``div2_range_fast_hot_low`` (ff at 125 °C and 1.14 V) on ``div2_range_tb``, and ``feedback_divider_slow_cold`` and ``feedback_divider_fast_hot_low`` on ``cml_div2_tb``, all met in CI run 9. ``doc/crossings.rst`` holds every block at the four crossings.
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
     - ``vco`` bench prints ``vtune_current_ua`` at every corner; the block fits of the ``model`` and ``lock`` benches give the oscillator's vtune current as a cubic over the window and its capacitance on vtune from a staircase that holds each level 5 ns after an 8 ns warm-up, with a term for the remaining drift (``osc_i0`` to ``osc_i3``, ``osc_cvt``, CI run 12), and row ``model_agreement`` compares the model with the transistors; ``make lock-full`` at tt on commit d2347a6 locked (band 1.08 ps, mean -30.6 ps, peak 118.2 ps, 8332 CPU seconds), as it did on commit 325163a (1.17 ps, -31.0 ps, 8173 CPU seconds), and its error followed the settling run's shape about 16 ps below it through the tail. On commit 7f7dbc5 it had not locked (-39.9 ps and still settling after 600 ns). The hold run shows the oscillator within 0.12 MHz after 50 ns.
   * - C1
     - The released feedback divider gives an early edge and a long first period, so each band comparison is biased by about one band step.
     - serious
     - Only the TSPC stages are reset, and ``ctrl`` skips the early edge. The release latency measured with the CML divider running free is 202 to 1135 ps at the three corners (248 to 1217 ps with the fb buffer in CI run 12), not 1.3 to 1.7 ns, which came from a bench that reset the CML divider too. ``ctrl`` takes each count on the falling edge of ``ref_clk`` 448 reference cycles after the release, which holds every decision within 0.3 band step over that spread (``doc/ctrl.rst``).
     - Rows ``feedback_release_latency_tt``, ``_ss``, ``_ff`` and ``feedback_release_early_edge`` (``fbdiv_release_tb``, 16 release phases at every corner). The ``logic`` bench's ``decision`` case finds where each decision flips with the random latency at 0 and 521 ps (at most 0.18 band step), and its ``cold`` case checks every decision (at most 0.15 step wrong, at ff), both in CI run 9.
   * - C2
     - The duty decision meant the same in both ``swap`` states, so the duty sensor's offset stayed in the mean code.
     - serious
     - ``swap`` will also cross the duty sensor's lines, and ``ctrl`` takes every decision, phase or duty, as ``iq_out`` XOR ``swap``.
     - The ``logic`` bench's detector model changes the sign of the duty decision with ``swap`` and has a duty-sensor offset, and the full calibrations reach 50.03 and 49.95% duty (CI run 9). ``iqdet`` does not cross the duty lines yet, and the ``iq`` bench is not built (pending ``iq``).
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
     - The latency is measured and compensated (C1), and lock detect counts windows of 64 reference cycles captured on the falling edge.
     - The ``logic`` bench's ``relock`` case checks that a slip during a relock is reported within one window (after 34 and 50 reference periods at tt and ss, CI run 9).
   * - R15
     - The holding loads M1/M4 of ``div2_latch`` sat on ``pbias`` with no clock, so the divider lacked the clocked leakage-compensation devices of its paper's cell.
     - serious
     - M1/M4 are clocked from ``ckb`` through their own 14 fF onto a node held at ``pbias`` through 15.4 kΩ, so about half the clock reaches them in the phase that makes them weakest while the latch regenerates, and they are 5.0 µm (6.0 before). An earlier coupling from ``ck`` had made them strongest in that half. At 6.0 µm with the clock the fast-hot-low escape took 4.7 to 5.0 ns, and at 4.0 µm slow-cold failed at 8.9 GHz (1.32%), so 5.0 µm was kept (three attempts, ``doc/notes/div2.rst``).
     - Rows ``div2_balanced_escape``, ``div2_wakeup``, ``div2_range_slow_cold`` and ``div2_range_fast_hot_low`` in CI run 9. At the crossings, outside CI (``signoff sim`` on commit daad93d): escape 1.35 ns at slow-cold and 3.43 ns at fast-hot-low (5.25 ns with the unclocked loads), wake-up 16.1 and 14.9 ns (``doc/crossings.rst``).
   * - R16
     - g_m,56·R_on,14 > 1 was read as 15.4 to 15.7 on a spare latch whose outputs sat at 0.68 V, where M1/M4 saturate; near the running divider's balanced point the product was near 1.
     - serious
     - ``div2_gm_tb`` runs the whole divider and holds each latch on its balanced path with its outputs tied, and takes g_m of M5 and V_SD over I_D of M1 over the latching half, at ``trim_iq`` 0, 32 and 63. The clocked holding loads of R15 raised the worst product from 0.80, 0.57 and 0.98 to 2.00, 1.42 and 2.46 at tt, ss and ff.
     - Row ``div2_regeneration`` (at least 1.2, every corner) in CI run 9. Outside CI: 2.64 at slow-cold and 1.30 at fast-hot-low (``signoff sim`` on commit daad93d).
   * - R17
     - The ten transistor cycles began with vtune 5 to 11 mV above the fitted lock point, lifted by the oscillator's start, while the settling run began at the lock point.
     - serious
     - The settling run now runs after the ten cycles and starts from their state: their vtune and the filter's inner node just before the detector's release, and their first phase error as its step. A longer hold-off would have needed vtune within 2 mV of the lock point, which the whole IP with its detector held reached only after 26, 20 and 30 ns at tt, ss and ff (``make lock-held``), 11 to 22 ns more of the most costly run.
     - The ``lock`` bench prints ``vtune_offset_mv`` and ``start_freq_error_mhz`` before the first reference edge (7.0, 5.3 and 7.6 mV, CI run 12), and its step run of the model starts from that state. Row ``model_agreement`` gives 15.2, 15.6 and 12.0% at tt, ss and ff (CI run 12).
   * - R18
     - The static phase error is 1.6 to 2.3 ps with the pump alone, -13.9 ps in the settling run at tt and -30.6 ps in the 600 ns transistor run, and most of it is not traced.
     - serious
     - Traced at tt with short runs (``doc/notes/integration.rst``, Static phase error): the pump alone +0.3 ps, the varactors' ripple at the pump 0.07 ps, the oscillator's steady vtune current and vtmon's input current each under 0.5 ps, and -29.4 ps from the detector's answer to the 70 ps fb edge of the third TSPC stage. A kit ``sg13g2_buf_8`` now drives fb (commit 0249433), which leaves -3.6 ps for that share. The model takes the measured total: the static current of detector and pump with the real fb edge, and the fitted vtune current of the oscillator.
     - ``static_edges_tb`` before and after the buffer (commits 16bdc97 and 0249433, outside CI). The model's settled static error is -8.5, -15.5 and -4.4 ps at tt, ss and ff (``relock_settled_error_ps``, CI run 12), larger than the transistors' would be in a long run, because the fitted vtune current still holds some of the oscillator's start (``doc/model.rst``). No 600 ns transistor run was made on the buffered design.
   * - R19
     - The load-gate resistors of the divide-by-two are about 6.0 kΩ, not the 3 kΩ that the notes gave.
     - minor
     - Every resistor's value in the notes is computed from its geometry with the kit's sheet and head resistance (rppd 260 Ω per square, heads 35 Ω·µm each, from the kit's ngspice models): R3 is 5.98 kΩ and R1/R2 15.4 kΩ. Other values corrected on the way: the filter resistor's width, the ``vtmon`` ladder, the feedback divider's replica resistor (11.4 kΩ, not 12.5 kΩ) and the oscillator's bank resistors.
     - The notes themselves (``doc/notes``), each with a table of its resistors.
   * - R20
     - The CML feedback divider runs free, so the first TSPC edge after a release comes a random 0 to 521 ps late, up to 0.39 of a band step in a 64-cycle window at ff.
     - serious
     - The release deck measures the latency over 16 phases of the free-running divider, and ``ctrl`` uses 448-cycle windows at every bit, which keep each decision within 0.3 band step over that spread, including one late release seen at slow-cold (``doc/ctrl.rst``).
     - Rows ``feedback_release_latency_*`` and the ``logic`` bench's ``decision`` case with the random part at 0 and 521 ps (CI run 9). The late release at slow-cold has no row or case (pending ``release_slow_cold_late``).
   * - R21
     - With ``vco_en`` low the AC-coupled input of ``cml2cmos`` decays to its inverters' trip point, so they draw crowbar current.
     - minor
     - The enable of R13 will also pull that node to a rail.
     - Nothing yet (pending ``power``).
   * - R22
     - The PMOS fold sources of the pump's amplifiers sit 40 to 70 mV below vdd, in triode, so the dummy node recovers slowly after a relock's first pulses.
     - minor
     - Bias the folds with headroom.
     - Nothing yet (pending ``pump_fold_headroom``).
   * - R23
     - At slow-cold the preset follower's tail has about 20 mV left, so the preset settles slowly.
     - minor
     - Give the follower headroom at 1.14 V and -40 °C. ``ctrl`` waits 320 reference cycles for the preset, from the 1206 ns that ``cp_tb`` gives at ss.
     - Nothing yet (pending ``preset_follower_slow_cold``).
   * - R24
     - A settling run whose phase error crossed zero in its last 20 cycles had two feedback edges in one reference interval, and a settled loop was judged not locked.
     - serious
     - The settling run is judged on slips, found from the continuity of the phase error (each reference edge paired with its nearest feedback edge, and successive cycles using successive feedback edges), and the transistor run keeps its count per feedback period.
     - ``tests/test_measure.py`` and ``tests/test_loopcheck.py`` with edge lists in ``tests/cases`` whose error crosses zero in each direction (locked), and with a lost period and an added edge (not locked); the ``lock`` bench prints ``slips``.
   * - R25
     - The I/Q trim's legs put 9.6 µm² of long fingers on the AC-coupled regeneration gate and 64 drains on the regeneration node, so the clock's share on M10 fell and the extraction's balanced state never escaped at ss.
     - serious
     - The I/Q trim sits in ``div2_bias``: binary PMOS legs of 0.6 µA a unit set the current of a degenerated replica of each latch's regeneration tail, and each latch's R2 takes its gate bias from its own replica. The regeneration gate carries only M10, C2, R2 and its wiring.
     - Rows ``div2_regeneration``, ``div2_regeneration_speed``, ``div2_range_margin`` and ``div2_balanced_escape`` on the schematic with the drawn cell's wiring targets; ``div2_tb`` prints the trim's range and largest step (``doc/notes/div2.rst``, Resize). ``divider_range`` on the extraction waits for the redraw (pending ``div2:spec:divider_range``).
   * - R26
     - The sizing rules had no speed term, so a cell whose outputs carry about 120 fF passed them.
     - serious
     - A fourth rule, (g_m,56 − 1/R_on,14)·(T/2)/C_out ≥ 0.5 at 8.9 GHz, with C_out measured at the balanced point with every next stage and the wiring targets.
     - Row ``div2_regeneration_speed`` from ``div2_gm_tb`` at every corner; met at tt and ff, missed at ss after three recorded attempts (pending ``alcove:spec:div2_regeneration_speed``).
   * - R27
     - The floorplan set the wiring: duty legs with series devices on every output, a 603 fF C3 and eight MIMs in outer columns stretched the clock and output lines.
     - serious
     - Four single-finger duty legs a side switched at the gate by transmission gates as wide as their legs, C3 441 fF and C2 110 fF, and wiring targets for the redraw: 20 fF on each output, 30 fF on each clock input, 10 fF on the regeneration node, its gate, the tail, the tracking gate and the holding gate, 15 fF on the load gate.
     - ``cells/div2_wires.spice`` holds the targets, which the loop's schematic carries; the extracted wiring against them waits for the redraw (pending ``div2:lvs``).
   * - R28
     - The range, kick and product benches drove the clock through 145 Ω a side, which no tank does and which took about a quarter of the extraction's clock.
     - serious
     - A Norton tank: the coil with its centre tap at the common mode, a tuning capacitor retuned from an AC run with the divider attached at every frequency, and a current set at 7.68 GHz for the oscillator bench's smallest swing (``swing_min_mv``) at the corner's supply.
     - ``div2_range``, ``div2_range_tb``, ``div2_kick_tb``, ``div2_gm_tb`` and ``div2_tb``, which print the clock swing at the pins and the divider's input capacitance.
   * - R29
     - The loop ran on wire estimates of 2 to 3 fF, 13 to 20 times below any drawn floorplan, so the oscillator's margin with the drawn clock load was not known.
     - serious
     - The schematic carries the wiring targets on every node (``make netlist`` puts each block of ``cells/div2_wires.spice`` into its subcircuit), and the ``vco``, ``model`` and ``lock`` benches run with it.
     - Oscillator rows, ``lock_every_corner`` and the model's rows in ``signoff run``.
   * - R30
     - The sequencer stays in its trim state when lock is lost, so a slip during the I/Q trim keeps codes chosen in an unlocked loop.
     - minor
     - A loss of lock during the trim is to relock and restart the pass.
     - Nothing yet (pending ``trim_relock``).
   * - R31
     - When one swap state's search stops at an end stop, the mean code is replaced by that end.
     - minor
     - Apply the offset trim before the first search where the raw offset can exceed the range, and keep the mean with the flag.
     - Nothing yet (pending ``trim_end_stop``).
   * - R32
     - The I/Q trim's searches take one decision for each far bit, so one upset moves a half's code by 8, and the duty codes are never tracked after calibration.
     - serious
     - Vote on every bit of the search and let the slow loop track the duty codes.
     - Nothing yet (pending ``trim_vote``).
   * - R33
     - AC-coupled buffer inputs removed the divider's differential mean, so the mixer-load duty moved against the code.
     - serious
     - A resistor across each coupling capacitor passes the divider's DC.
     - Rows ``iq_duty_reach``, ``iq_duty_decisions``, ``logic_calibration_flags``.
   * - R34
     - With mismatch at ss each divider duty code moved the other phase's duty more than its own, and trim_iq barely moved the error at ff.
     - serious
     - Duty legs moved into the buffers, and trim_iq also shifts each tracking tail's bias.
     - Rows ``iq_trim_duty``, ``iq_trim_error``, ``iq_trim_ends``, ``iq_trim_reach``.
