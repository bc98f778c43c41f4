Design review
=============

The architecture was reviewed before design work by reviewers who saw only the requirements and the plan. They worked concrete cases through it at the worst corner and reported the faults they could show. A second review of the plan added three cases (S1 to S3). Each fault below is fixed in the plan, and the last column names the test or run that covers it now. Where nothing covers it yet, the row says so, and the part stands in ``signoff/pending``.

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
