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

==============  ======================================================================  =====================================
Run             Circuit                                                                 Parameters
==============  ======================================================================  =====================================
``bands``       the oscillator with its whole load chain at vmid, 2.5 ns, frequency     ``band``, ``band_a``, ``band_s``
                over 1.5 ns, at bands 0, 31 and the lock band with its neighbour
``fit``         the same chain in the lock band: vtune held 8 ns at the band's vmid     ``osc_f0``, ``osc_k1`` to ``osc_k3``,
                point, five levels of 5 ns within 0.1 V, then 3.5 ns at each end of     ``lock_vtune``, ``kvco``, ``osc_i0`` to
                the window, each level measured over whole periods of its last part     ``osc_i3``, ``osc_cvt``
``sweeps``      one DC sweep of the pump at its four gain codes with up or dn held on   ``cp_*``, ``icp``, ``preset_resistance``,
                (0.3 V to vdd - 0.3 V), its preset, and vtmon up and down in 1 mV       ``vtmon_*``, ``vmid``,
                steps, with the bias block                                              ``static_current_other``
``monitor``     vtmon stepped from 20 mV beyond one threshold to 20 mV beyond the       ``vtmon_delay``
                other, into kit inverters
``static``      detector and pump at gain 01, vout at the lock point, ref through       ``cp_static_current``, ``pfd_reset``
                100 Ω with 30 ps edges, fb from the feedback divider on a 1.92 GHz
                clock, aligned at mid-supply at the detector's ports
``filter``      AC admittance of ``lpf`` from 1 kHz to 1 GHz                           ``lpf_r``, ``lpf_c1``, ``lpf_c2``
``release``     CML divider free-running on I's levels, TSPC stages released by a kit   ``release_latency_*``, ``early_edge``
                flip-flop on ref at four phases across one input period
``wake``        the chain with the filter at the lock point, ``vco_en`` from low,       ``wake_divide``
                until I has divided for 20 periods
``powerdown``   detector, pump, filter, vtmon and oscillator, ``vco_en``, ``pfd_en``    ``leak_powerdown``
                and ``preset`` low, vtune at the lock point
==============  ======================================================================  =====================================

The frequency and the oscillator's vtune current are fitted as cubics in vtune less the fit's start
point, with a term linear in time, because the oscillator still drifts by about -70 MHz/µs after its
warm-up (R14). The fit starts the oscillator from its enabled operating point with the same kick as the
transistor runs, so its state is theirs (R17). The oscillator's capacitance on vtune is the median charge
per volt of the staircase's steps, less the 20 fF of top-level wire that the model adds on its own. The
band curve takes 1/f² as linear in the code, since the bank adds equal units, and the model scales the
lock band's curve by it. The I/Q and duty steps per code are not run by the bench, because a run of the
divide-by-two with its loads costs about 150 CPU seconds; they are taken from ``div2_tb`` at each corner
in ``doc/notes/div2.rst`` (commit daad93d), and the bench says so beside each.

PARAMETER_TABLE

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

LINEAR_TABLE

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

BEHAVIOUR_TABLE

Agreement with the transistors
------------------------------

AGREEMENT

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
