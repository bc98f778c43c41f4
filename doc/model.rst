Loop model
==========

The loop model is built anew at each corner from short transistor runs of the blocks at that corner, and
from nothing else. It has three parts: the block fits (``benches/loopfit.py``, with the fit functions in
``alcove/blockfit.py``), a linear model of the loop (``alcove/loopmodel.py``), and a behavioural loop in
ngspice whose oscillator is an OpenVAF model and whose logic is ``ctrl`` itself in Verilator through
``d_cosim`` (``model/vco.va``, ``model/loop.lib``, ``benches/loopsim.py``, ``alcove/loopsim.py``).
``benches/lock.py`` is the one script behind two benches. As ``model`` (``--model``) it makes the block
runs and prints every parameter with the run that made it, then the linear model's figures and those of
the behavioural runs. As ``lock`` it makes the same block runs, the transistor runs of the whole IP, and
a behavioural step run from the transistors' own state, and it compares the two. Benches share no
results, so each makes its own block runs.

Block fits
----------

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Run
     - Circuit
     - Parameters
   * - ``bands``
     - the oscillator with its whole load chain at vmid, 2.5 ns, frequency over 1.5 ns, at bands 0, 31 and the lock band with its neighbour
     - ``band``, ``band_a``, ``band_s``
   * - ``fit``
     - the same chain in the lock band: vtune held 8 ns at the band's vmid point, five levels of 5 ns within 0.1 V, then 3.5 ns at each end of the window, each level measured over whole periods of its last part
     - ``osc_f0``, ``osc_k1`` to ``osc_k3``, ``lock_vtune``, ``kvco``, ``osc_i0`` to ``osc_i3``, ``osc_cvt``
   * - ``sweeps``
     - one DC sweep of the pump at its four gain codes with up or dn held on (0.3 V to vdd - 0.3 V), its preset, and vtmon up and down in 1 mV steps, with the bias block
     - ``cp_*``, ``icp``, ``preset_resistance``, ``vtmon_*``, ``vmid``, ``static_current_other``
   * - ``monitor``
     - vtmon stepped from 20 mV beyond one threshold to 20 mV beyond the other, into kit inverters
     - ``vtmon_delay``
   * - ``static``
     - detector and pump at gain 01, vout at the lock point, ref through 100 Ω with 30 ps edges, fb from the feedback divider on a 1.92 GHz clock, aligned at mid-supply at the detector's ports
     - ``cp_static_current``, ``pfd_reset``
   * - ``filter``
     - AC admittance of ``lpf`` from 1 kHz to 1 GHz
     - ``lpf_r``, ``lpf_c1``, ``lpf_c2``
   * - ``release``
     - CML divider free-running on I's levels, TSPC stages released by a kit flip-flop on ref at four phases across one input period
     - ``release_latency_min``, ``release_latency_max``, ``early_edge``
   * - ``wake``
     - the chain with the filter at the lock point, ``vco_en`` from low, until I has divided for 20 periods
     - ``wake_divide``
   * - ``powerdown``
     - detector, pump, filter, vtmon and oscillator, ``vco_en``, ``pfd_en`` and ``preset`` low, vtune at the lock point
     - ``leak_powerdown``

The frequency and the oscillator's vtune current are fitted as cubics in vtune less the fit's start
point, with a term linear in time, because the oscillator still drifts by about -70 MHz/µs after its
warm-up (R14). The fit starts the oscillator from its enabled operating point with the same kick as the
transistor runs, so its state is theirs (R17). The oscillator's capacitance on vtune is the median charge
per volt of the staircase's steps, less the 20 fF of top-level wire that the model adds on its own. The
band curve takes 1/f² as linear in the code, since the bank adds equal units, and the model scales the
lock band's curve by it. The I/Q and duty steps per code are not run by the bench, because a run of the
chain with its loads costs about 100 CPU seconds. Both come from the ``iq_duty`` bench at the mixer
load on commit 4bf4769: the I/Q step is the straight line through the error at trim_iq 0 and 63, -0.168,
-0.194 and -0.222° a code at tt, ss and ff, with its centre midway between them, and the duty trims are
four bits with code 8 at 50%, whose step is that of the duty between codes 0 and 15, 0.584, 0.840 and
0.493% a code, the mean of I and Q (the table below gives the five-bit legs' steps of CI run 12). The bench says beside each where it comes from. The release run takes four phases of the
free-running CML divider, so its latency spans less than the 16 phases of
``fbdiv_release_tb`` (626 to 951 ps at tt against 455 to 943 ps in CI run 12); the behavioural runs take
its largest value for the cold start and the relock. The wake-up run ends at 27 ns and needs 20 divided
periods after the wake-up, so at ss, where I divides at 20.8 ns, about 1 ns is left, and a slower case
fails the bench rather than give a figure.

The parameters at each corner, from the ``model`` bench in CI run 12 (schematic):

===========================================================  ==============  ==============  ==============
Parameter                                                    tt              ss              ff
===========================================================  ==============  ==============  ==============
lock band, fit's start point (V)                             9, 0.5463       12, 0.5637      5, 0.5757
lock point (V), Kvco there (MHz/V)                           0.5208, 330.3   0.5313, 372.6   0.5664, 324.1
f at the start point (GHz), k1 (MHz/V), k2 (MHz/V²),         7.6885, 336.4,  7.6921, 374.0,  7.6830, 326.6,
k3 (MHz/V³)                                                  93.3, -694      -25.1, -984     124.4, -639
band curve: 1/f² of band 0, step per code (1e-22/Hz²)        149.7, 2.131    140.8, 2.438    159.3, 1.901
oscillator's vtune current at the start point (µA),          -0.229, 4.79    -0.308, 4.25    -0.133, 7.33
slope at the lock point (µA/V)
oscillator's capacitance on vtune (fF)                       341             285             369
Icp at gain 01 at the lock point (µA)                        259.3           220.6           287.2
net static current of detector and pump (nA)                 205.7           391.8           103.3
detector reset pulse (ps)                                    349             491             254
filter R (kΩ), C1 (pF), C2 (pF)                              9.32, 24.0,     10.46, 26.4,    8.31, 21.6,
                                                             0.833           0.916           0.751
preset's output resistance (kΩ)                              3.79            5.57            2.70
vtmon: hi rises, hi falls, lo rises, lo falls (V)            0.755, 0.742,   0.718, 0.703,   0.793, 0.780,
                                                             0.440, 0.457    0.418, 0.435    0.464, 0.479
vtmon's slowest output (ns)                                  53.1            71.3            39.1
release latency, four phases (ps), early edge (ps)           626 to 951,     769 to 1159,    289 to 683,
                                                             775             1018            547
``vco_en`` to a dividing I (ns)                              15.4            20.8            13.3
vtune leakage in power-down (nA)                             0.28            1.35            0.82
I/Q step per code (°), duty step per code (%), assumed       -0.190, 0.277   -0.133, 0.213   -0.255, 0.284
CPU of the block runs (s)                                    239             223             247
===========================================================  ==============  ==============  ==============


Linear model
------------

The open-loop gain, as the phase at the oscillator against N times the reference's, is

.. math::

   G(s) = \frac{I_{cp}}{2\pi}\, Z(s)\, \frac{2\pi K_{vco}}{s}\, \frac{1}{N}\, e^{-sT/2},
   \qquad
   Z(s) = \left(\frac{1}{R + 1/(sC_1)} + sC_2' + g_{osc}\right)^{-1}

with T the reference period and e^(-sT/2) the detector's sampling delay of half a period. C2' holds the
filter's own C2, the oscillator's capacitance on vtune and the wire, and g_osc is the slope of the
oscillator's vtune current at the lock point. The closed-loop bandwidth is where
\|G/(1+G)\| falls to 1/√2 of its low-frequency value, found above the peaking by a bracketed root, and
the phase margin is taken where \|G\| = 1. Icp is the mean of the up and dn fits at the lock point for
gain 01, ``ctrl``'s reset value.

The plan's loop (Icp 250 µA, Kvco 300 MHz/V, R 9.3 kΩ, C1 24 pF, C2 1.2 pF, N 32) gives a crossover
of 3.30 MHz, 5.15 MHz of bandwidth and 62.9° of margin in the model. At 0.6 times its gain it gives
3.09 MHz and 61.6°, and at 1.45 times 7.68 MHz and 60.6°, so the rows hold over the spread that the plan
allows (design-review finding 3, ``tests/test_loopmodel.py``). The bench prints the same two figures at
0.6 and 1.45 times each corner's own gain. Those stack the spread on a corner that already sits 1.1 to
1.2 times above the plan's gain, so they are for reading, and no row judges them. The oscillator's
capacitance on vtune is 30 to 40% of C2', and it costs about 4° of margin.

=============================================  ==================  ==================  ==================
Figure (``model`` bench, CI run 12)            tt                  ss                  ff
=============================================  ==================  ==================  ==================
crossover (MHz)                                3.61                3.82                3.51
closed-loop bandwidth (MHz), row 3 to 8        5.65                6.13                5.38
phase margin (°), row at least 55              63.6                63.2                63.3
peaking (dB)                                   1.22                1.00                1.45
at 0.6 times the gain: bandwidth, margin       3.34, 63.3          3.54, 65.2          3.28, 61.1
at 1.45 times the gain: bandwidth, margin      8.46, 60.6          9.07, 58.6          8.04, 61.9
=============================================  ==================  ==================  ==================


Behavioural loop
----------------

Oscillator
   ``alcove_vco`` in ``model/vco.va`` gives the frequency as the lock band's cubic in vtune (straight
   beyond the window's ends), times the band curve's ratio for the code on its five band inputs, times
   a ``scale`` input that the failing and centring cases use. It integrates only the deviation from
   7.68 GHz, as ``dev`` in oscillator cycles since the divider's release, and the divided phase is
   f_ref·(t - anchor) + dev/32, with the clock term taken from the simulator's time, so no node grows
   over a long run. Regular fb edges fall where that phase passes a whole cycle, and ``$bound_step`` puts a
   time point just past each. While it runs it draws its fitted vtune current and adds its capacitance to
   vtune. It starts ``wake_divide`` after ``vco_en`` rises. OpenVAF is continuous-time only, so nothing in
   it uses ``cross``, ``timer``, ``transition``, ``idtmod`` or ``absdelay``.

Reference
   ``alcove_ref`` gives 240 MHz with 30 ps linear edges and a time point just past each rising
   midpoint.

Detector, pump and filter
   The detector is a tri-state pair of XSPICE flip-flops with the measured reset pulse, held clear while
   ``pfd_en`` is low. The pump's up and dn currents are the fitted quadratics of the gain code that
   ``ctrl`` drives, softened at the rails; with ``preset`` high it pulls vtune to vmid through the
   measured output resistance. The static currents (``cp_static_current`` and the vtmon input) flow while
   the loop runs, and ``leak_powerdown`` with the oscillator off. The filter is R, C1 and C2 with the
   wire.

Dividers, vtmon and I/Q detector
   The feedback divider holds fb low while ``fb_rstb`` is low, gives the TSPC stages' early edge
   ``early_edge`` after the release, and then the oscillator's regular edges. The reference divider is a
   divide-by-four with 0.2 ns of delay. vtmon has the four measured thresholds and ``vtmon_delay``. The
   I/Q detector compares the I/Q error or the selected duty error, each a line in its codes, with its
   offset, which moves with ``trim_offset``; ``swap`` turns the sign, and the decision is registered on
   ``clk``.

Logic
   ``ctrl`` is built from ``rtl/`` by ``ngspice vlnggen`` into the run folder, and a deck that prints
   ``failed to load simulation binary`` fails the bench. ``reg_addr`` is held at STATE, so the record
   holds the sequencer's state.

The closed-loop runs take reltol 1e-5 and the step runs 1e-6. At the default 1e-3 the solver accepted
``dev`` about 1e-3 of its value off, and a step run moved by 0.5 ps when the time step was halved; now
the gap is 0.04 ps at every corner.

Runs
~~~~

Cold start and relock
   One run from the reset's release: bias, preset, band search, close, lock, centring and the I/Q trim,
   until LOCKED, then ``standby`` for 2 µs and the wake-up. ``cold_lock_us`` runs from the reset's release
   to LOCKED after the trim. ``relock_us`` runs from ``vco_en`` to the reference edge after which the
   phase error stays within 2 ps of its settled value (the mean over the run's last 20 cycles) to the end
   of the run, 3.5 µs after the wake-up. The static phase error itself, ``relock_settled_error_ps``, lies
   outside 2 ps at every corner, so an error within 2 ps of zero never comes
   (``relock_zero_within_run`` = 0); the lock rows of the transistor runs judge lock the same way, as a
   band about the settled error. ``ctrl`` presets vtune to vmid for the whole power-down, so the leakage
   does not enter the relock, whatever its length; ``cold_floating_droop_mv`` gives the droop that a
   floating vtune would have over 2 µs for comparison. The first error after the wake-up is the
   release latency, about 1 ns.

Failing calibration
   Every band scaled to 0.85, so the target lies above band 0. The search ends at band 0, the loop does
   not lock, and ``ctrl`` must set its fail flag and halt within 1118 ``clk`` periods of the reset's
   release, the sum of its counts (reset synchronisers, BIAS, PRESET, six search windows with their
   settle, arm and capture clocks, CLOSE, sixteen lock windows, and the state changes;
   ``alcove.loopsim.fail_bound_clk``, checked against ``rtl/ctrl.sv`` by a test).

Centring (design-review finding 2)
   After the search the band curve is shifted so that the lock point lies a full band step above the
   band's centre. At ss that puts vtune 0.16 V above vmid, outside vtmon's window, where Kvco has fallen
   to 0.75 of its mid value; ``ctrl`` steps the band toward vmid and relocks. At tt and ff a full step
   lands inside the window (0.149 and 0.133 V), so the case runs at ss.

Step run
   The model from a given vtune, filter state and oscillator frequency, with the detector released half a
   period before the first reference edge, as in the lock bench's transistor run.

==================================================  =================  =================  =================
Figure (``model`` bench, CI run 12)                 tt                 ss                 ff
==================================================  =================  =================  =================
cold lock (µs), stretch row at most 10              15.47              15.47              15.47
band, trim_iq, trim_duty_i, trim_duty_q found       9, 32, 11, 19      12, 32, 10, 20     5, 31, 11, 19
relock from ``vco_en`` (µs), row at most 3          1.13               1.40               0.85
first error after the wake-up (ps)                  1129               1344               868
settled static error (ps)                           -8.5               -15.5              -4.4
vtune at the wake-up from vmid (mV)                 -0.04              -0.12              0.00
failing calibration: flag after (clk periods)       1109 of 1118       1109 of 1118       1109 of 1118
centring: band, vtune after less vmid (mV)                             12 to 11, -1.5
CPU of the behavioural runs with the build (s)      30                 39                 30
==================================================  =================  =================  =================

The cold lock is the same at every corner because it is the sum of ``ctrl``'s waits and windows: 1.07
µs of bias, 1.33 µs of preset, 9.8 µs of search, then the close, the first lock and the 2 µs of trim. It
stands in ``signoff/pending`` as ``cold_lock_budget``. The logic bench's own model of the analog blocks gives
20.6 µs for its full calibration (1236 ``clk`` periods against 928 here), and the difference has not been
traced.


Agreement with the transistors
------------------------------

The ``lock`` bench runs ten reference cycles of the whole IP on transistors, started with the reference
100 ps ahead, and then the behavioural loop's step run from their own state: vtune and the filter's inner
node just before the detector's release, the oscillator's frequency before the first reference edge
(which scales the model's curve) and the first phase error that the transistors measured. Row
``model_agreement`` takes the largest gap of the ten phase errors as a share of the 100 ps step.

======================================================  ============  ============  ============
Figure (``lock`` bench, CI run 12)                      tt            ss            ff
======================================================  ============  ============  ============
first error, transistors and model (ps)                 105.2, 104.4  112.0, 111.1  99.7, 99.2
tenth error, transistors and model (ps)                 51.4, 36.2    48.7, 33.1    51.9, 39.9
largest gap (% of the step), row at most 20             15.2          15.6          12.0
======================================================  ============  ============  ============

The largest gap falls at the tenth cycle at every corner, and the model corrects more than the
transistors. The settling run, whose detector, pump and filter are transistors around the fitted
oscillator, corrects 5 to 10 ps more than the ten cycles in the same time, so roughly half of the gap
comes with the behavioural detector and pump and the rest with the fitted oscillator and dividers.

The model was also compared once, outside CI, with the recorded 600 ns transistor run at tt (``make
lock-full`` on commit d2347a6, whose waveform is no longer kept, so its recorded figures stand in).
That design had the unbuffered fb edge, so the model takes the +1.68 µA that detector and pump netted
with it (``static_edges_tb`` at tt on commit 16bdc97) in place of its own static current, and starts
7 mV above its lock point with a 118.2 ps error, as the recorded run did (``make model-recorded``, bench
``model_recorded``, on commit e628815, 253 CPU seconds):

=================================================  ===================  ===================
Figure                                             recorded run         model
=================================================  ===================  ===================
undershoot (ps), at (ns)                           -43, about 170       -60.7, 142
static error over the last 20 cycles (ps)          -30.6                -35.5
entry into the final ±1 ps (ns)                    491.7                512.5
=================================================  ===================  ===================

The undershoot differs by 17.7% of the step and the static error by 4.9%. The model rings more and
sooner than that older loop on transistors, as it corrects more over the ten cycles of the present one.
Its static error holds the fitted vtune current of the oscillator's start as well. The recorded run's
divide-by-two and feedback divider were older than the model's blocks, so this comparison bounds the
model's error only roughly.


Static phase error
------------------

The shares of the static phase error were traced at tt with short runs (``doc/notes/integration.rst``,
Static phase error). The pump alone gives under 0.5 ps, the varactors' ripple at the pump's output 0.07
ps, the oscillator's steady vtune current and vtmon's input current each under 0.5 ps. The share that
mattered was the detector's answer to the slow fb edge of the third TSPC stage, -29.4 ps of the -30.6 to
-31.2 ps of the recorded 600 ns transistor runs. A kit ``sg13g2_buf_8`` now drives fb, which leaves -3.6
ps for that share (``static_edges_tb`` at tt on commit 0249433). The model takes the measured total: the
``static`` run with the real fb edge gives ``cp_static_current``, and the fit's vtune current gives the
oscillator's share at the lock point. That fitted current is larger than the steady current of the
oscillator in the tracing runs (±0.03 µA from 14 ns), because some of it is still the charge of the
oscillator's start leaving vtune, so the model's static error is larger than the transistors' would be
in a long run.

Design notes
------------

Charge of the pump's bridge
   The pump's currents first followed ``dac_bridge`` ramps whose ends fell between time points, and each
   edge lost up to 0.25 fC. A second bridge, switched at each ramp's end, now puts a time point there.

Reference time points
   ``$bound_step`` on the reference first shrank the step toward every edge and made the runs slow; the
   reference now asks for a single time point just past each rising midpoint.

Relock never within 2 ps of zero
   With the measured parameters the relock never ended by its first definition, an error within 2 ps of
   zero, at any corner, because the static error was -2 to -16 ps. The relock is judged against the
   settled error, and the static error is printed beside it.

Pump sweep stopping
   The DC sweep of the pump stopped at tt and ff when the lock point moved slightly, because interpolated
   switch levels left the pump between its codes. The settings now change in one step, the up and dn legs
   run in opposite directions, and ``itl2`` is 200.

Kit cell of a block
   The buffer that drives fb is placed in ``blocks/fbdiv.spice``, not in a cell, so the corner's netlist of
   a command bench lacked ``sg13g2_buf_8``, and every deck with the feedback divider failed with an unknown
   subcircuit. ``loopfit.includes`` now copies each kit cell that a block places from the kit's library
   into the run folder.

CPU time
   The block runs took 307 to 328 CPU seconds a corner at first. Shorter band runs moved the fit's start
   point by 7.7 mV at tt and were dropped; levels of 5 ns measured over 2.5 ns moved the lock point by
   under 1 mV and were kept; a wake-up run at 6.25 ps steps moved ``wake_divide`` by 0.5 ns at ff and was
   dropped. The block runs now take 276 to 306 CPU seconds on a busy machine, and the model bench's CPU
   time at each corner is in the README.

vtmon's lower threshold
   The fits name each vtmon threshold after the edge of the output at that vtune, while the model's
   monitor first read ``lo_fall`` as the level below which ``lo`` is set. Its lower comparator then set
   below 0.457 V and cleared above 0.440 V at tt, with its hysteresis turned round. No row of CI run 12
   used ``lo``, because the centring case steps the band down on ``hi``. The model's monitor now takes
   the fits' names.
