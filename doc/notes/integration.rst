Closing the loop
================

The loop was first closed with a behavioural oscillator and feedback divider (``benches/fbchain.spice``) around the transistor detector, pump, filter, bias and vtune monitor. That settling run is the first of the two runs that the ``lock`` bench makes at every corner. The oscillator, the divide-by-two, the CML buffers and dividers, the CML-to-CMOS buffer, the TSPC dividers and the I/Q detector were then put in as transistors, and the second run takes the whole IP on transistors. The failures below each broke the loop when a block went in, and each was mended at its cause.

Divide-by-two stopped when the oscillator drove it
   With the oscillator driving the divide-by-two in an open-loop chain at tt, the divider gave no feedback edges after the first, and I showed only the oscillator's clock. The divider's clocked PMOS loads took the clock DC-coupled and had been sized with the clock centred at vdd/2, but the complementary tank sits about 0.13 V higher. A sine drive through 50 Ω divided with its centre near vdd/2 and stopped at the tank's own level. The PMOS gates are now AC-coupled through MIM capacitors, so the tank level no longer sets their on-resistance. The deck of that chain was not kept, so its figures are not quoted here. The ``lock`` bench's chain run now covers the same path at every corner.

Early feedback edge after the divider's release
   The TSPC stages leave reset with one edge 0.4 ns after ``fb_rstb`` rises, and the next divided edge follows 5.5 ns later, not 4.17 ns. A reference aligned to the first edge therefore started the run 1.4 ns out of phase. The ``lock`` bench now aligns the reference with the first feedback edge that a full reference period follows.

Oscillator kick from the wrong level
   The first fit runs started the tank from ``.ic`` values around vdd/2, while its own level is 0.73 V, and the common-mode step reached the varactor bias and the tail gate. The bench now takes the tank level from an operating point at the same corner and kicks the tank by ±50 mV about it.

Divide-by-two stuck at ss in the whole IP
   The ``lock`` bench at ss fitted band 12 and its settling run locked, but the release run gave only the early TSPC edge. A rerun of that deck with the divider's nodes saved showed both I outputs falling within 1 ns of the start to a balanced state and staying there, while the clock and every bias node swung normally. The deck of that rerun was not kept, so its other figures are not quoted. The cause was the common-mode rise of the tank at start-up, carried onto the high-impedance ``pbias`` node of the divider's loads, and it is mended in the divider (``doc/notes/div2.rst``).

Count during the phase pull-in
   The first ten-cycle run at tt counted 33 oscillator edges in one reference cycle. While the loop pulls a 100 ps error in, the oscillator runs about 0.3% fast, so a reference cycle can hold one more edge with no fault in the divider. The count is now taken over each feedback period, which is the divider's own ratio, and it was 32 in each of the ten.

Detector state at the start
   The first settling run at tt peaked at 196 ps of phase error from a 100 ps step, because the detector's flip-flops came out of the operating point set and dumped charge on vtune before the first edge. The settling run now holds the detector in reset until 0.3 ns before the first reference edge, as the transistor run does. The peak then stayed at the 100 ps of the step.

Pump stand-in
   Before the pump existed, a first settling run used an ideal current source as a stand-in, outside the project. That run locked. With the transistor pump, detector and bias the settling run at tt also locked (band of 1.35 ps over the last 20 cycles) but with a static phase error of -19 ps, the feedback edge leading. Its cause is not traced yet. It does not move the lock verdict, which is judged on the band.

Lock at ss
   The first three runs of the ``lock`` bench at ss, on successive designs, missed the ten transistor cycles, while the settling run locked each time. The fourth locked.

   ============================== ====================================================== ==================================================
   Design (commit)                Run                                                    Ten cycles on transistors
   ============================== ====================================================== ==================================================
   first divider and oscillator   ``signoff sim signoff/alcove.toml lock --corner ss``   the feedback stopped after 28.4 ns and the pump
   repairs (7f7dbc5)                                                                     drove vtune to 1.1 V; settling run band 1.19 ps
   second divider and oscillator  the same                                               every period divided, but a feedback period held
   rounds, pump (20a3b52)                                                                the wrong count (``cycles_count_ok`` = 0), error
                                                                                         123 ps falling to 59 ps, right sign
   ``vbias`` mirror, 8 ns warm-up clean-clone CI run 1                                   the chain run gave the early edge after the
   (1739196)                                                                             release and then none for 35 ns
   CML divider with tails         ``signoff sim signoff/alcove.toml lock --corner ss``   locked: every period counted 32, error 130.4 ps
   (09c6c5b)                                                                             falling to 35.1 ps, right sign; settling run band
                                                                                         1.02 ps
   ============================== ====================================================== ==================================================

   The oscillator ran at its expected frequency in each. A 14 ns rerun of
   the third run's fit deck with the feedback nodes saved, made outside the
   bench, found the cause in the feedback CML divider: I divided, but
   ``cml_div2`` swung far too little to switch ``cml2cmos``, so no feedback
   edge followed the TSPC release. The CML divider had no tail, and its
   current followed the clock swing. It now has a mirrored tail per latch and
   a clock bias from a replica (``doc/notes/feedback.rst``), and the fourth
   run locked. Its 16 um clock pairs then left the divide-by-two balanced in
   ``div2_kick_tb`` and ``wakeup_tb`` at ss, and the pairs were cut to 8 um
   before the clean-clone run that the README quotes. The fit run now saves
   I, the CML divider's output and ``cml2cmos``'s output and prints their
   lowest and highest levels over its last 3 ns (``chain_i_low_mv`` to
   ``chain_cmos_high_mv``). In CI run 3 of the README, on the present design,
   they span 688 to 1083 mV at I, 678 to 1041 mV at the CML divider and -54
   to 1213 mV at ``cml2cmos`` at ss, and the ``lock`` bench locked at every
   corner.

Drift of the oscillator after its start
   The fit run of the ``lock`` bench fits a term linear in time because the
   oscillator is still drifting after its start: -68 to -73 MHz/µs at the
   three corners in CI run 1, and +146 MHz/µs before the second oscillator
   round. The bench's hold run (``signoff sim signoff/alcove.toml lock_hold
   --corner tt``, on the blocks of commit d2347a6) holds vtune for 250 ns and
   prints the frequency in 10 ns windows. The oscillator ran 4.12 MHz above
   7.68 GHz in the window from 10 ns, 2.83 MHz from 50 ns and 2.71 MHz from
   240 ns, and it stayed within 0.12 MHz after 50 ns. The common mode of I
   rose from 844 to 865 mV over the same time, so the drift is the
   divide-by-two's load settling on the tank, and it is gone well before the
   end of the 600 ns run. The run took 1481 CPU seconds, and no row uses it.

Whole loop on transistors at tt
   ``make lock-full`` on commit d2347a6 locked (band 1.08 ps over the last
   20 cycles, 8332 CPU seconds), and so did a second run on commit 325163a
   with the feedback divider's tails (1.17 ps, mean -31.0 ps, 8173 CPU
   seconds). Its phase error went from 114 ps through
   -43 ps at about 170 ns and then crept towards -30.6 ps, the shape of the
   settling run but about 16 ps lower through the whole tail. The settling
   run's oscillator draws the vtune current that the fit measures with vtune
   held by a source (-0.47 µA at tt, about 8 ps of static error at 250 µA).
   In lock, vtune carries about 10 mV at twice the oscillator frequency from
   the varactors (15.36 GHz, from a spectrum of the last 19 reference periods
   of this run), which the fit's source suppresses, and only about 0.5 mV at
   the reference frequency. The oscillator's current with that ripple on
   vtune, which the fit cannot see, is the first suspect for the gap. It is
   not traced yet, and the model's agreement with the transistors is judged
   once the model is built.

The lock bench over its share of CPU time
   In CI run 5 (the clean-clone run of commit 6e8bcda) the benches of this
   part took 122 CPU minutes against 110,
   and the ``lock`` bench 23.6 minutes a corner (band runs 2, fit 2.8,
   settling run 6.9, ten cycles 12). Copies of the tt settling run of that
   CI run, run outside CI, showed the settling run's static phase error
   moving with its step: -14.28, -14.90, -15.67 and -16.77 ps at 5, 10, 15
   and 20 ps steps, so the 10 ps steps already sat 0.62 ps from the finest
   run, and every cycle's error 0.70 ps at most. A tight truncation-error
   tolerance (trtol 1) with 40 ps steps gave the static error within
   0.06 ps, but the behavioural chain's rotating (x, y) pair then lost
   phase, and single cycles were up to 9.1 ps off. The chain now takes its
   clock phase from the simulator's time and integrates only the fitted
   frequency change, which carries no error from the step: at 10 ps it
   gave -14.97 ps against -14.90 ps of the former chain, and with trtol 1
   and 20 ps steps -14.93 ps, every cycle within 1.1 ps of the finest run,
   in 30% less CPU time. The ngspice KLU solver gave the same waveforms to
   the last printed digit and saved 9% on the whole IP but nothing on the
   chain or the settling run, so it is not used. The band runs are now
   2.5 ns, the frequency taken over their last 1.5 ns (the chosen bands
   reach 90% of their swing by 1.0 ns), and the ten transistor cycles start
   after a hold-off of 6 ns instead of the 8 ns warm-up, which moves the
   first steady feedback edge from 12.4 to 13.4 ns to 8.3 to 9.3 ns. The
   fit run keeps its 8 ns warm-up: a run of the bench at ss on the present
   design with 6 ns (``signoff sim``, outside CI) fitted +0.36 µA of vtune
   current and gave a static error of +0.8 ps, against +0.08 µA and -5.8 ps
   with 8 ns in CI run 6, because the oscillator's current is still moving
   then.

Ten cycles not started in lock
   Before the first reference edge of the ten transistor cycles, vtune sat 5 to
   11 mV above the fit's lock point, while the settling run started at the lock
   point (Design review of the architecture, R17). The oscillator's start
   puts charge on vtune through the varactors. That charge sits on C2 and the
   oscillator's own capacitance and spreads into C1 through R over tens of ns,
   so the two runs began from different states.

   The bench's ``--held`` option runs the whole IP with its detector held in
   reset for 40 ns and prints vtune and the oscillator's frequency in 2 ns
   windows. It was run with ``signoff sim`` on commit 294cfbf, from a
   configuration kept outside ``signoff/`` that holds only the lock bench's
   entry with that option. vtune stayed within 2 mV of the lock point only
   from 26, 20 and 30 ns at tt, ss and ff, while the first reference edge of
   the ten cycles comes at 8.4, 9.2 and 8.2 ns (run ``lock_r17`` below). A
   hold-off that long would add 11 to 22 ns of the whole IP, about 90 to
   200 CPU seconds a corner at the 8 to 9.5 CPU seconds per ns of these runs.
   It would not reach lock in frequency either, because the oscillator drifts
   after its start. At 30 ns the oscillator at ff ran 1.7 MHz slow with vtune
   1.7 mV high.

   The settling run therefore runs after the ten cycles and starts from their
   state. vtune, averaged over whole oscillator periods to remove the
   varactors' ripple, and the filter's inner node are taken 0.5 ns before the
   detector's release, and the ten cycles' measured first phase error becomes
   the settling run's step. The settling run holds its own detector in reset
   for those 0.5 ns. The hold-off and the ten cycles are unchanged, and the
   settling run is 3.6 ns shorter. The ten cycles print vtune's offset from
   the lock point and the oscillator's frequency error over the last 1.5 ns
   before the first reference edge (``vtune_offset_mv``,
   ``start_freq_error_mhz``), and the bench compares the two runs over the ten
   cycles (``cycles_error_gap_ps``, ``cycles_vtune_gap_mv``).

   Run ``lock_r17``, ``signoff sim signoff/alcove.toml lock --corner tt,ss,ff
   -j 3`` on commit 294cfbf. The ten cycles and the fit are transistors, the
   settling run is the model.

   ================================================================== ============== ============== ==============
   Figure                                                             tt             ss             ff
   ================================================================== ============== ============== ==============
   vtune offset before the first reference edge, ten cycles (mV)      8.60           4.81           10.32
   vtune offset before the first reference edge, settling run (mV)    9.37           5.06           10.95
   frequency error before that edge, measured (MHz)                   +2.97          +2.28          +2.59
   frequency error from the fitted curve at that vtune (MHz)          +2.78          +1.78          +3.25
   first and tenth phase error, ten cycles (ps)                       113.15, 40.41  121.33, 29.46  104.40, 44.87
   first and tenth phase error, settling run (ps)                     115.57, 46.00  123.87, 53.98  106.74, 40.99
   largest gap over the ten cycles, phase error (ps)                  -5.59          -24.52         +3.88
   largest gap over the ten cycles, vtune per cycle (mV)              +9.77          +15.52         +5.54
   static phase error, settling run (ps)                              -14.11         -6.18          -10.05
   band over the last 20 cycles, settling run (ps)                    1.51           1.15           0.83
   slips in the settling run                                          0              0              0
   ``lock.locked``                                                    1              1              1
   CPU seconds: bands and fit, ten cycles, settling run               171, 425, 158  158, 422, 152  168, 432, 166
   CPU seconds in all                                                 755            732            766
   ================================================================== ============== ============== ==============

   The gaps are the transistors' figure minus the model's.

   The two runs now start within 0.8 mV of each other. The settling run's
   first error lies 2.3 to 2.5 ps above the ten cycles', because the model's
   feedback output reaches the detector through 200 Ω and the step does not
   allow for that delay. At tt and ff the two runs then stay within 5.6 and
   3.9 ps of each other over the ten cycles. At ss the transistors still
   correct 24.5 ps more, and their vtune rises up to 15.5 mV above the
   model's from nearly the same error, which the start does not explain and
   which is not traced. The held runs show a second gap in the model. From
   8 ns on, with the detector held, the settling run's chain kept vtune up to
   4.8, 0.3 and 3.6 mV above the transistors' at tt, ss and ff
   (``held_chain_gap_mv``), while the transistors' vtune settled within 1 mV
   of the filter's inner node. The fitted vtune current, about 0.4 µA into
   vtune at tt and ff and 0.08 µA out of it at ss, would hold vtune about
   that far above the inner node through R. Both gaps belong to the model's
   agreement with the transistors.

   The same three corners of the bench on the commit before this change (the
   base of the branch), run a few minutes later on the same machine, took
   780, 765 and 799 CPU seconds, and the first and tenth errors of its ten
   cycles were the same to the last digit. Its settling run at tt took
   36431 time points against 36236, so the fix adds no work, and the two
   totals differ by less than the machine's load moves them. Both runs took
   about half the CPU time per corner of CI run 7 (23 to 25 minutes), which
   ran with the machine full.

Settling run judged unlocked at a zero crossing
   The settling run counted feedback edges in each reference interval, so
   when its error crossed zero in the last 20 cycles one interval held two
   feedback edges and the next none. A settled loop (band 1.2 ps, error
   -0.5 ps) was then reported as miscounting and not locked (Design review of
   the architecture, R24). ``lock_report`` now pairs every reference edge with
   its nearest feedback edge and counts a slip where successive cycles are not
   paired with successive feedback edges, that is, where the error jumps by
   about a reference period or a feedback edge is lost or added. Given the
   oscillator's edges, it counts them over each feedback period, as the ten
   cycles already did, and the 600 ns transistor run (``--full``) is judged
   that way. The settling run passes no oscillator edges and is judged on
   slips and band.

   The cases ``tests/cases/lock_settle_*.txt`` (written by
   ``lock_settle_cases.py``) hold settled loops whose error crosses zero in
   each direction (mean -0.5 ps, band 1.2 ps), which must be locked, a lost
   feedback period and an added feedback edge, which must not, and a garbled
   list, which must fail. The former count judged both crossing cases not
   locked. In run ``lock_r17`` no slip was found at any corner.

Divider in the other phase at the ten cycles' start
   In the clean-clone CI run of commit ccf39f4 the ten cycles at tt began at
   234.7 ps of phase error where the bench places 100 ps, and neither lock
   row nor the model's agreement (21.9%) held there. The fit run's feedback
   edge, which sets the reference, came at 8.491 ns, and the whole IP's at
   8.627 ns, one oscillator period later, with the tank's edges of the two
   runs within 6 ps of each other. With its clock at rest the divide-by-two
   starts from a balanced state, and the tank's kick leaves either phase of I
   against the tank; the chain and the whole IP fell into opposite ones.
   Both decks now start the divider from one state (``divider_start`` in
   ``benches/loopfit.py``: I and Q high at the operating point). Copies of
   the two decks cut to 10 ns at tt put the feedback edge at 8.491 and
   8.627 ns without it and at 8.621 and 8.627 ns with it. In the IP the
   divider still takes either phase at random; either gives 32 oscillator
   periods a feedback period.

Static phase error
------------------

In lock the pump must net, over each reference period, the DC current that the
other loads draw from vtune, and the detector must answer its two input edges
at the same moment. The static phase error (the fb edge less the ref edge at
the IP's ports, as the ``lock`` bench reports it) is therefore the sum of the
pump's own offset, the offsets that the loads' currents stand for at the pump
current, and the difference in the times at which the detector answers the two
edges. Each share was run on its own at tt, at the lock point of the ``lock``
bench's fit in CI run 11 (band 9, vtune 0.5208 V), with ``signoff sim
signoff/alcove.toml BENCH --corner tt`` on commit 16bdc97. All figures come
from the schematic. Currents are converted at 257 µA, the pump current of
``cp_tb`` at tt between its figures at 0.3 V and 0.6 V, and a current drawn
from vtune gives a positive error.

==================================================  ====================  ================
Share                                               Bench                 Error (ps)
==================================================  ====================  ================
pump with equal edges, aligned, at the lock point   ``static_edges_tb``   +0.29
the same, other deck                                ``static_ripple_tb``  -0.43
varactors' ripple at the pump's output              ``static_ripple_tb``  -0.07, ±0.52
                                                                          with its phase
oscillator's vtune current with the ripple          ``static_vco_tb``     +0.46 or -0.36
vtune monitor's input current with the ripple       ``static_vtmon_tb``   +0.16
detector's input edges, fb from the TSPC stages     ``static_edges_tb``   -29.38
whole IP, sum with the pump's +0.29                                       -28.5 to -29.4
input edges with fb buffered (commit 0249433)       ``static_edges_tb``   -3.90
==================================================  ====================  ================

The detector, pump, filter, monitor, bias, oscillator core and TSPC stages of
these runs are those of commits d2347a6, 325163a and ed2a2f4, whose 600 ns
transistor runs (``make lock-full``) ended at -30.6, -31.0 and -31.2 ps. Those
figures are means over the last 20 cycles while the error was still rising, as
in the settling run below, where 1 to 3 ps of its tail was left, so the shares
and the full runs agree to within about that. Only the divide-by-two and the
CML stages ahead of the first TSPC stage have changed since, and the whole IP
has not been run for 600 ns on the present design.

Detector's input edges
   The third TSPC stage drives fb through its 1 µm PMOS, so fb rises in 70 ps
   from 20% to 80% at the detector against 18 ps for the reference through 100
   Ω. With fb crossing mid-supply 1.9 ps before ref, ``dn`` rose 27.9 ps after
   ``up`` and the pump netted +1.68 µA, so the loop settles with fb 29.1 ps
   ahead. A gate answers a slow edge late, because its delay grows with the
   time its input takes to cross, here at the clock input of the detector's
   flip-flop. The deck runs the TSPC stages from a 1.92 GHz source and moves
   the reference onto fb's edge after a first pass. It then takes the error at
   which the pump would net nothing, which removes the 1.9 ps left.

Model's feedback edge
   The settling run's fb, the model's tanh edge through its 200 Ω, rises in 20
   ps and gives -2.28 ps in the same deck, -2.57 ps against equal edges.

Oscillator's vtune current
   The chain of the ``lock`` bench is fed from the lock point through 1 kΩ
   into the filter, with 40 fF standing in for the pump and the monitor. vtune
   then carries 19.8 mV peak to peak at twice the oscillator frequency, close
   to the 10 mV at 15.36 GHz in the spectrum of the 600 ns run. Over whole
   periods from 14 to 30 ns the oscillator drew +0.028 µA with the window's
   ends at zeros of its own current and -0.022 µA with its ends at zeros of
   the tank voltage. With vtune held by the source (``--at feed=1m``) it drew
   -0.004 and -0.015 µA. Windows of 4 ns from 6 ns scatter by about 0.1 µA in
   both runs. That is the charge which the drifting amplitude of the
   varactors' current at twice the frequency leaves in any window, so the
   oscillator's share lies within about ±0.5 ps with or without the ripple.

Ripple at the pump
   The slice of ``offset_tb`` at the lock point, with 10 mV at 15.36 GHz on
   vout through 20 Ω, locked to the reference at three phases 90° apart,
   netted 0.004 µA more on average than without the ripple, and the part that
   follows the ripple's phase reached 0.032 µA. The ripple at the pump's
   output is not a cause, so no filter between vtune and the varactors was
   tried. The two decks' figures for the pump alone differ by 0.044 µA, the
   size of the period-to-period spread of the pump's net current after its
   first cycle (``doc/notes/pump.rst``).

vtune monitor
   The monitor draws -1.4 pA at its operating point, and 9.65 and 9.60 nA with
   10 mV of ripple on its input in windows from 8 and 18 ns. A linear 70 fF
   capacitor on the same feed reads 0.8 nA.

Settling run
   The settling run's fb is the model's edge (-2.28 ps with the pump), and its
   oscillator draws the fit's current, -0.0519 µA plus 2.67 µA/V times the
   offset from the fit's vtune, or -0.12 µA at its final vtune of 0.5206 V
   (-1.95 ps). Its monitor sees no ripple. The sum, -4.2 ps, compares with the
   -6.87 ps printed in CI run 11, whose error was still rising by 0.05 ps a
   cycle over its last 20 cycles. An exponential fitted outside the bench to
   that run's cycle errors from 350 ns (τ 228 ns, near R1·C1) ends at -3.8 ps,
   and from 250 ns at -4.9 ps. The model lacks the -29 ps of the TSPC edge.
   Its fitted vtune current is most likely the start's charge leaving vtune,
   because it moves with the fit's warm-up (see the lock bench's CPU time
   above) and the chain runs show no steady current beyond ±0.03 µA from 14
   ns.

Buffered feedback edge
   ``static_buffer_tb`` (on commit da28413) puts a kit buffer after the third
   TSPC stage to drive the fb port, and takes one period where the other decks
   take two. With ``sg13g2_buf_2`` fb rises in 36 ps and the error is -13.3
   ps, and with ``sg13g2_buf_8`` in 20 ps and -3.6 ps. A ``sg13g2_buf_2`` at
   each detector input, with the ports as they are, gives -30.0 ps, because
   the buffer on fb answers the slow edge late just as the flip-flop did.

Feedback divider with its buffer
   Since commit 0249433 a kit ``sg13g2_buf_8`` behind the third TSPC stage
   drives fb (``blocks/fbdiv.spice``). ``static_edges_tb`` at tt on that
   commit gives fb a 20.7 ps edge against 18.3 ps for the reference, an edge
   share of -3.90 ps and a static error of -3.61 ps with the pump, against
   -29.38 ps before. ``static_buffer_tb`` was removed with the change, because
   it put its buffers behind the divider's own. The buffer adds 46 to 81 ps to
   the release latency (``fbdiv_release_tb`` on 0249433: 455 to 943 ps at tt,
   728 to 1217 ps at ss and 248 to 739 ps at ff), inside the rows of each
   corner.
