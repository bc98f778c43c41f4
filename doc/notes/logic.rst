Logic bench (ctrl)
==================

The logic bench closes every loop of ``ctrl`` around a behavioural model of the analog blocks and
checks what the logic does with it: the band search, lock detect, centring, the I/Q and duty trim,
the slow loop, power-down and wake-up, the registers and the calibrations that can't succeed. It is
the command bench ``logic`` (``benches/logic.py``), which also runs the reset test
(``benches/logic_reset.py``) and prints two figures:

==================  =====================================================  ============
Figure              Meaning                                                Row
==================  =====================================================  ============
``failures``        failed checks of the closed-loop bench                 logic_bench
``reset_unknown``   unknown output bits after reset in the reset test      logic_reset
==================  =====================================================  ============

A check that could not run counts as failed: a missing tool, a synthesis or compile error, a case
that does not report to its end, a line of the simulator's output that is not one of the bench's own,
an end line whose counts differ from the checks read, a non-zero exit of ``vvp`` or anything on its
error output. If the reset test does not print its figure, ``logic.py`` leaves ``reset_unknown`` out
and exits with 1. The bench runs with ``no_corners``, because its model carries the figures of tt,
ss and ff itself and takes nothing from the PDK corner that ``signoff`` sets. It is run with::

   signoff sim signoff/alcove.toml logic --out build/runs/NAME

Simulator
---------

The bench runs in Icarus Verilog 13. The model places fb edges, pump pulses and comparator outputs at
femtosecond resolution with real-valued delays (``timescale 1ns / 1fs``), and Icarus keeps X on
every output, which the bench checks after each reset. Verilator was not used because it is
two-state and its timing support does not cover the model's real-valued event scheduling.

Each case runs on one of two builds of the same RTL:

``rtl``
   the SystemVerilog under ``rtl/`` as written.

``gates``
   ``ctrl`` synthesised by Yosys (``read_slang``, ``synth``, ``dfflegalize``) with every flip-flop
   mapped by ``benches/logic/dffmap.v`` to ``aperture_dff``. Data that changes within 30 ps before
   or 30 ps after the clock edge is taken as its old or its new value at random (a seeded
   ``$random``), and so is a reset released within 30 ps of an edge. The clock to output is 150 ps.
   A crossing that samples fb-domain data on the wrong clock therefore gives wrong counts here,
   where the zero-delay RTL resolves it the same way every time.

The cases whose result turns on a clock crossing (lock detect against the phase of ``fb``, the
relock with its full calibration, and a full calibration at ff) run on ``gates``. The others run on
``rtl``, about five times faster.

Analog model
------------

``benches/logic/model.sv`` is an event-driven phase-domain model. The loop filter (R in series with
C1, C2 across them) is solved exactly between events for a constant pump current, so the pulses of
the detector move vtune as the filter does. The oscillator's phase is integrated from its frequency
against vtune, and each fb edge is placed where that phase reaches a whole feedback period. The
figures below come from the schematic runs named beside them, except where a row says estimate.
They are typed into ``benches/logic/corners.py``, which writes the include
``benches/logic/corners.svh`` (generated, not edited by hand).

================================================  ===========  ===========  ===========  ==========================================
Figure                                            tt           ss           ff           Run
================================================  ===========  ===========  ===========  ==========================================
vmid (V)                                          0.600        0.570        0.630        ``bias_tb`` (``doc/notes/bias.rst``)
window of the band curves (V)                     0.3 to 0.9   0.3 to 0.84  0.3 to 0.96  pump compliance window
Kvco at vmid, reference band (MHz/V)              317.7 (9)    352.5 (12)   309.1 (6)    ``vco`` on ed2a2f4, held run
window slope against Kvco at vmid                 0.906        0.887        0.874        ``vco`` on ed2a2f4
Icp at gain 01 (µA)                               263          222          290          ``cp_tb``, signoff sim
R (kΩ), C1 (pF), C2 (pF)                          9.30, 24.01, 10.43, 26.42, 8.30, 21.61,  ``lpf_tb``, earlier runner, not rerun
                                                  1.21         1.27         1.19
preset follower resistance (kΩ)                   3.17         5.04         1.80         from ``cp_tb`` preset_cap_settle_ns
detector reset pulse (ps)                         348          490          254          ``pfd_tb``, signoff sim
ref edge missed after en rises (ps)               200          300          200          estimate, ``pfd_tb`` answered 211, 372, 202
vtmon hi rises, falls (V)                         0.759, 0.738 0.722, 0.699 0.795, 0.777 ``vtmon_tb``
vtmon lo rises, falls (V)                         0.439, 0.459 0.416, 0.437 0.463, 0.480 ``vtmon_tb``
divider divides after vco_en (ns)                 15.6         19.5         13.4         ``wakeup_tb``, CI run 6
release latency after fb_rstb, least (ps)         146          301          27           ``fbdiv_release_tb`` on c84ee06
early edge after fb_rstb (ps)                     339 to 616   480 to 766   248 to 512   ``fbdiv_release_tb`` on c84ee06
kit flip-flop, ref edge to fb_rstb (ps)           247          346          174          ``fbdiv_release_tb`` on c84ee06
I/Q error at trim_iq 0, 63 (degrees)              +5.23, -5.11 +5.73, -5.54 +7.55, -7.53 ``iq_duty``, at the mixer load
duty of I at trim_duty_i 0, 15 (%)                45.33, 54.05 43.66, 56.09 45.91, 53.30 ``iq_duty``, at the mixer load
duty of Q at trim_duty_q 0, 15 (%)                44.81, 53.70 42.65, 55.46 45.69, 53.10 ``iq_duty``, at the mixer load
detector gain, phase (mV/degree), duty (mV/%)     2.73, 6.06   2.02, 7.17   2.96, 5.37   ``iqdet_tb``
detector decision error after swap (degrees)      0.074        0.164        0.032        ``iqdet_tb``
================================================  ===========  ===========  ===========  ==========================================

The band curves come from the ``vco`` bench's tuning tables, ``signoff sim signoff/alcove.toml vco
--corner tt,ss,ff`` on commit ed2a2f4 (the design of CI run 6), which hold each band's frequency at
both edges of the window. Each band is a cubic about the middle of the window: through both edges,
with the local slope of its window slope divided by the reference band's ratio above, and with the
reference band's bow (its frequency at vmid against the mean of its edges, +0.060, +0.052 and
+0.041% in the held run) applied to every band. Outside the window a band goes on with its edge
slope. The CI run 6 lock bench measured Kvco at the lock point as 316.6, 372.8 and 313.6 MHz/V in
bands 10, 12 and 6, against 317.7, 352.5 and 309.1 MHz/V at vmid here.

The preset follower is a resistance to vmid. It is set so that C1 charges from 0 V to within 10 mV of
vmid in ``cp_tb``'s preset_cap_settle_ns (1226, 1652 and 904 ns) through the follower and R. The pump
is a current source that turns into a 0.1 V drop to its rail within 0.1 V of vdd or vss (an estimate,
no run). The vtune monitor switches at the points of ``vtmon_tb`` and its outputs follow 50 ns later,
the delay that the ``vtmon_tb`` notes estimate from the sweep rate.

The feedback divider holds ``fb`` low while ``fb_rstb`` is low. After ``fb_rstb`` rises, and once
the divider divides after ``vco_en``, the TSPC stages give one early edge and then regular edges
one release latency plus whole fb periods later. The latency is the least figure of the release deck
plus a random 0 to 521 ps for the free-running CML divider's phase (the deck's 16 phases span 488 to
491 ps). Both edges also come later by the kit flip-flop's delay less the bench's own clock to output
(0 on ``rtl``, 150 ps on ``gates``), so the release path from the ref edge is that of the chip.
Note that the rare late release at slow-cold (one input period more) is not modelled. The reference
divider's delay from ref to clk is 0.2 ns unless a case sets it.

The I/Q detector decides on each rising edge of clk and its output settles 1 ns later. Its input is
the I/Q error (or the duty of I or Q less 50%) times its gain, with the sign of ``swap``, plus the
decision error after swap as part of the error it sees, plus an offset that does not change with
``swap``, plus (trim_offset - 64) offset steps, plus a seeded Gaussian noise of 0.23 mV rms (the kT/C
estimate of the ``iqdet`` notes). A decision taken within 10 ns of a change of a trim code, ``swap`` or
``sel`` is random, because the detector was simulated to decide 10 ns after its inputs change. Two
figures are not from a run: the offset step is 0.3 of the trim_iq step (the offset trim is not
designed yet), and each code of trim_duty_q less trim_duty_i moves the I/Q error by 0.02 degree.
``iq_duty`` shows an end duty code moving the I/Q error by up to about 1.2 degrees, not on a line in
the codes, which the last I/Q pass of the trim takes out.

The duty trims are four bits with code 8 at 50%, in the buffers. The duty of I and Q is a line in its
own code through the duty that ``iq_duty`` measures at the mixer load at codes 0 and 15, where
``iqdet`` senses it (the other code at 8), and the I/Q error a line in trim_iq through the error that
the same runs give at codes 0 and 63. A duty code moves the other output's duty by under 0.2% there,
which the model leaves out.

Not modelled: the oscillator's drift after its start and its current through vtune, any static
error of the preset follower, the detector's dead zone and pump mismatch, and the oscillator's
start-up before the divider divides (only the divider's delay after ``vco_en`` is used).

Lock truth
----------

The bench keeps its own count of fb edges less ref periods, each period running from one falling
ref edge to the next. In lock the count stays put. A change that lasts a lock window (64 periods
and 8 to spare) is a slip, which every window of the logic that spans it sees, and the loss of lock
must be reported by the end of that time. A change that returns sooner may pass unseen by a window.
These monitors run in every case:

* no output is X once eight clk have passed after the reset's release;
* ``pfd_en`` never changes within 1 ns of a rising ref edge (design review R7);
* ``fb_rstb`` rises within 1 ns after a rising ref edge;
* ``pfd_en`` and ``preset`` are never high together;
* a slip while locked is reported within a window, lock is not declared within three windows of a
  slip, and ``locked`` does not fall with the count steady for two windows unless the bench itself
  changed ``standby``, the reset, CONTROL or the band within the last four windows.

Cases
-----

Every case is bounded by counts of clock cycles. The sequence's end is found by polling STATE every
four clk for LOCKED (8) or HALT (12), the codes of ``rtl/ctrl_pkg.sv``.

=====================  ===========  =======  ==========================================================
Case                   Corners      Build    Checks
=====================  ===========  =======  ==========================================================
``cold``               tt, ss, ff   rtl      target at every band's centre and at every half-step, and
                                             0.3 step beyond the centres of bands 0 and 31; at ff also
                                             0.3 step from every half-step, above and below in turn.
                                             For each: LOCKED,
                                             searched band within one of the nearest, no decision wrong
                                             by 0.3 step or more, no flag, locked, vtune between the
                                             vtmon trip points, phase error under 100 ps, monitors clean
                                             (design review 1, C1, R20). Trim skipped
``spot``               ff           gates    full calibration at 7.68 GHz with no register write: as
                                             ``cold``, and I/Q error under 1 degree and duty within
                                             50 ±1% (the relock case makes the same checks at tt
                                             and ss)
``decision``           tt, ss, ff   rtl      the target offset from band 16 (first decision) and band
                                             15 (last decision) at which the decision flips, found by
                                             seven halvings, with the random latency at 0 and at 521 ps;
                                             each flip under 0.3 step
``centre``             ss           rtl      every band moved by +1.35 and -0.65 steps after the search,
                                             so the lock point is a full step from the band's centre;
                                             one centring step to the right band, vtune inside the
                                             window, no flag (design review 2)
``relock``             tt, ss       gates    full calibration as ``spot``, then a power-down: codes
                                             held, vco_en, pfd_en and locked low within 20 clk. Wake-up: fb_rstb after the
                                             divider divides, first phase error within the release
                                             latency, lock within 3 µs, codes kept (the band may take
                                             the step that vtune_out asks for). Then a ref edge
                                             1.3 periods late: loss of lock within a window and lock
                                             again within 3 µs without lock_timeout (C5)
``fail``               tt           rtl      target 3% above band 0's top and 3% below band 31's
                                             bottom, detector stuck low and high, I/Q error of ±10
                                             degrees: the flag set, ``fail`` high, the end state held
                                             for 350 clk, codes as the contract gives them
``slow``               tt           rtl      detector offset 3 degrees, I/Q error +1.5 degrees, duty
                                             errors +1.2 and -0.9%, duty-sensor offsets +1.5 and -1.5%:
                                             after calibration I/Q under 1 degree, duties within
                                             50 ±1% with both swap states used. Then a 2 degree drift
                                             and 100 slow-loop periods of 64 clk: I/Q under 1 degree
                                             (S1, C2)
``phase``              tt           gates    in lock on the forced nearest band, the static phase
                                             error glides from 0 to -1.84 ns
                                             and up to +1.85 ns in 0.2 ns steps, one lock window each,
                                             with a refdiv delay of 0.1, 0.2 and 0.3 ns: ``locked``
                                             never falls (S2)
``registers``          tt           rtl      reset values, GAIN, read-only STATUS, forced band and trim
                                             codes held through the sequence, start cleared, recalibrate
                                             reading 0, power-down keeping its codes
=====================  ===========  =======  ==========================================================

The glide covers every phase of ``fb`` against clk except the 0.25 ns either side of the falling
ref edge, where an fb edge sits on the lock truth's own boundary and no locked loop can hold it.

Results
-------

``signoff sim signoff/alcove.toml logic --out build/runs/logic_final4`` on commit 01c0185 (RTL of
8623da8), model figures as above: ``failures`` = 0 and ``reset_unknown`` = 0, 267 checks.

=============================================  ============  ============  ============
Figure                                         tt            ss            ff
=============================================  ============  ============  ============
``cold`` targets, failed                       65, 0         65, 0         96, 0
largest wrong decision (band steps)            0             0             0.15
largest searched band from the nearest         1             1             1
largest vtune from vmid after centring (V)     0.085         0.087         0.117
first decision flips at, latency 0, 521 ps     +0.13, +0.09  +0.10, +0.05  +0.18, +0.13
last decision flips at, latency 0, 521 ps      +0.14, +0.09  +0.10, +0.06  +0.18, +0.13
full calibration (µs)                          20.6          20.6          20.6
I/Q error after calibration (degrees)          -0.07         -0.19         -0.05
relock, lock after vco_en (µs)                 1.19          1.19
relock, first phase error (ns)                 +0.83         +1.09
relock, to 2 ps of phase error (µs)            1.11          1.39
slip reported after (ref periods)              34            50
=============================================  ============  ============  ============

The flips are in band steps of the target above the tested band at which the band is still called
fast, and each lies well inside the 0.3 step that design review C1 allows. The slow case reached
+0.04 degree of I/Q error and 50.03 and 49.95% duty after calibration, and -0.08 degree 6400 clk
after the 2 degree drift, with trim_offset at 11. The centre case ended in bands 11 and 13 with
vtune at 0.561 and 0.526 V. The glide kept lock at every refdiv delay with no flip-flop of the
``gates`` build sampling inside its aperture. At ss the phase hit also set ``vtune_out``, because
vtune leaves the window for longer than the sequencer's four-clk filter while the loop pulls the
phase back, so the band will move at the next wake-up.

With the I/Q error and the duty of I and Q at the mixer load from ``iq_duty``, ``signoff sim
signoff/alcove.toml logic`` on commit f6c6090 gave ``failures`` = 0, ``reset_unknown`` = 0 and
``calibration_trim_flags`` = 0. The ``cold``, ``decision`` and ``centre`` figures are those of the table.
After calibration the I/Q error was +0.12 and -0.04 degrees in the relock cases at tt and ss and +0.15
degrees in the spot case at ff, with the duty of I at 49.97, 49.44 and 49.84% and of Q at 49.57, 49.52
and 49.65%, and no flag. The relock's first phase error was +0.89 and +1.28 ns and lock followed
1.19 µs after ``vco_en``. The slow case reached +0.01 degree with 50.01 and 49.85% duty after
calibration, and -0.17 degree 6400 clk periods after the 2 degree drift.

The full calibration takes 20.4 µs at every corner in the model, set by the logic's waits and
448-cycle search windows, against the 6 µs of cold lock in the plan's budget and the 10 µs stretch
row of the specification (that row is judged by the loop model, not here).

The whole bench took 80.8 CPU seconds in that run (``cpu_s``, one process at a time), 47.6 of them
in the three ``cold`` sweeps and 7.9 in ``phase``. The machine was shared with other runs at a load
of 3 to 5, and earlier versions of the bench took 85 to 143 s on it.

The logic fault
---------------

``fault_logic`` applies ``tests/faults/logic_lock_capture_edge.patch``, which swaps the two inputs of
the capture multiplexer in ``count_window.sv``. Lock detect then counts ``fb`` on the rising ref
edge, where the fb edges sit in lock. The whole bench of 5c8652f on a patched copy of the RTL of
8623da8 gave ``failures`` = 14: every glide of ``phase`` lost lock for 512 periods with 56 samples
inside a flip-flop's aperture, and four ``cold`` targets at ff, four ``fail`` cases, the slow loop's
drift and two ``registers`` checks saw a loss of lock with no slip. The clean RTL passes every check
(Results). ``signoff run signoff/alcove.toml --only faults`` was started once and stopped before it
judged the fault, because it first reruns every row of the configuration on a clean copy with eight
jobs, so the fault has not yet been judged by ``signoff`` itself.

Failures met
------------

Centring stepped twice (``centre``, ss)
   After a centring step LOCK_WAIT saw the old band's ``locked`` in the next clk and went straight
   back to CENTRE with the old hi or lo, so the band moved two steps and ended with centre_fail. The
   sequencer now ignores ``locked`` while ``lock_restart`` is high (968aab2). Both centre runs then
   ended one step over with vtune inside the window.

Detector on during preset (``registers``, ``relock``)
   At standby and at recalibrate ``preset`` rose in the clk where ``pfd_request`` fell, and
   ``pfd_en`` fell only at the next falling ref edge, so both were high for about 2 ns. ``preset``
   now waits one clk (beddfe5).

End bands failed the search (``cold``, all corners)
   A target at band 31's centre, or 0.3 step below it, ended in HALT with search_fail and no trim
   although the loop locked at band 31: the search calls a band slow or fast at vmid, and an end band
   can still reach the target away from vmid. The loop is now closed at the end band and the sequence
   goes on, and search_fail is set only when that lock times out (8623da8). The out-of-range targets
   of ``fail`` still end in HALT with search_fail and lock_timeout.

A phase hit that is not a slip (``relock``)
   A reference edge 2.6 ns late made one ref period hold two fb edges, and the bench's first lock
   truth, which counted every period, called it a slip that was never reported. The loop pulls such a
   step back within a lock window, so no window of the logic sees a wrong count. The truth now counts
   only a change that lasts a window, and the case delays the edge by 1.3 periods, a real slip.

Icarus
   String arguments of automatic tasks compare wrongly in Icarus 13, so the case and the corner are
   picked from module variables. ``$isunknown`` of a concatenation returned 1 for known bits, so the
   X check uses the XOR reduction. A reset asserted at time zero reached no flip-flop of the
   ``gates`` build, so the bench starts its processes 0.5 ns in and pulses the reset from high.

CPU time
   The first build ran every case on ``gates`` and the model took about 150 ms of CPU a microsecond
   in lock, so the sweeps alone would have taken several minutes. The model's filter and phase
   solution was inlined, an fb edge of a still regime with the detector off takes a straight-line
   step, and the functional cases moved to ``rtl``.
