Divide-by-two
=============

Design
------

``div2`` is the toggle flip-flop of "Design and optimization of an ultra-wide
frequency range CMOS divide-by-two circuit" (Lu Bo et al., Journal of
Semiconductors 31(11), 2010), section 3.1. Two identical ``div2_latch`` cells
are connected master-slave with the slave output fed back inverted. The master
tracks while ``ckp`` is high and drives I (``ip``/``in``), which also clocks the
CML feedback divider. The slave tracks while ``ckn`` is high and drives Q
(``qp``/``qn``), so Q lags I by a quarter of the output period.

In each latch the input pair M7/M8 and its tail M9 work in the tracking half
with the clocked PMOS loads M2/M3. In the latching half M2/M3 turn off, and
the cross-coupled pair M5/M6 with its tail M10 holds the state against the
clocked PMOS devices M1/M4, which also replace the charge lost to leakage.
M10 is off while the latch tracks.

The gates of M9 and M10 are AC-coupled to the oscillator through 97 fF MIM
capacitors and biased through 16 kohm rppd resistors from ``vbias``. ``vbias``
is the gate of a 1.5 um diode in ``div2_bias`` that sinks the 20 uA from
``ibias``, so M9 and M10 are mirrors of that diode whose gates swing with the
clock. The tail current therefore follows the clock amplitude as well as
``ibias``.

The clocked PMOS devices are AC-coupled in the same way. M2/M3 and the duty
legs take ``ckb`` through C3 (20 um square, about 600 fF) on node ``pckb``,
and M1/M4 take ``ck`` through C4 (8 um square) on node ``pck``. R3 and R4
(16 kohm rppd) bias both nodes from ``pbias``, which ``div2_bias`` sets to
vdd/2 with two 30 kohm rppd halves and decouples with C2. The on-resistance
of the loads is then set by ``pbias`` and the clock amplitude, and not by the
common mode of the oscillator, which its complementary pairs hold near 0.73 V
at tt.

When ``en`` is low, ``vbias`` is pulled to vss, M6 opens the lower half of the
``pbias`` divider so that ``pbias`` rises to vdd, and the slave's fixed tail
leg opens, so no static path is left. With the clock still running, the tail
gates then swing around vss and the load gates around vdd, and both can
conduct near the clock extremes. The disabled state has not been simulated
yet.

Ports
-----

=============================== ====== ==========================================
Port                            Dir    Function
=============================== ====== ==========================================
``ckp``, ``ckn``                in     oscillator outputs, AC-coupled to every
                                       clocked gate
``ip``, ``in``                  out    I, master latch
``qp``, ``qn``                  out    Q, slave latch
``trim_iq5`` .. ``trim_iq0``    in     I/Q spacing, 32 is the centre
``trim_duty_i4`` .. ``_i0``     in     duty cycle of I, 16 is the centre
``trim_duty_q4`` .. ``_q0``     in     duty cycle of Q, 16 is the centre
``ibias``                       in     20 uA from ``bias``
``en``                          in     high enables the divider
``vdd``, ``vss``                supply
=============================== ====== ==========================================

Inside the block, ``div2_bias`` drives two bias nets into both latches.

============== ============================ ===================================
Net            Source                       Load
============== ============================ ===================================
``vbias``      1.5 um diode on ``ibias``    M9, M10 and the tail legs via R1, R2
``pbias``      vdd/2 from two 30 kohm rppd  M1 to M4 and the duty legs via R3, R4
============== ============================ ===================================

The cell ports are, in order:

============== ================================================================
Cell           Ports
============== ================================================================
``div2_latch`` d db q qb ck ckb vbias pbias trim5 .. trim0 trim_fix
               load_q4 .. load_q0 load_qb4 .. load_qb0 vdd vss
``div2_bias``  ibias en vbias pbias vdd vss
============== ================================================================

Trim
----

Each latch carries six binary-weighted legs on its regeneration tail, each a
0.15 um / 0.78 um finger in series with a 0.3 um switch per unit. The master's
legs follow ``trim_iq`` and the slave's follow its complement. The slave also
has one fixed unit leg, so both tails hold 32 units at code 32. A higher code
strengthens the master's regeneration, which delays I and narrows the I-to-Q
spacing by about 0.24 degrees per step at tt ((7.58 + 7.46) / 63).

The tracking loads carry five binary-weighted PMOS legs on each output (unit
0.15 um, switch 0.3 um). ``trim_duty_i`` switches legs onto ``ip`` and its
complement onto ``in``, with one fixed unit on ``in``, so both sides hold 16
units at code 16. A higher code lowers the load on ``ip`` and lengthens the
time that I spends high. ``trim_duty_q`` works the same way on Q. Note that a
duty code also moves the I/Q spacing measured at rising edges, by up to
1.4 degrees at tt and 7.0 degrees at ff at the ends of the range.

Sizing
------

Every device has L = 0.13 um except the tail trim legs. S is W/L with the
centre-code legs included.

====== ========== === ==========================================
Device W (um)     S   Reason
====== ========== === ==========================================
M9     18         138 largest, keeps I dividing at 8.9 GHz at ss
M7, M8 16         123 gain into the loads, S78 > S23
M2, M3 12 + legs  111 R_on,23 below 1/(2 pi f0 C_L)
M1, M4 3.6        28  R_on,14 large enough for regeneration
M10    2.4 + legs 25  between S14 and S56
M5, M6 2.6        20  smallest, g_m,56 R_on,14 > 1
====== ========== === ==========================================

The sizing follows the large-signal method of section 3.2 of the same paper
with f0 = 4.45 GHz, half the highest input frequency. The order S9 > S78 >
S23 > S14 > S10 > S56 holds. The checks below come from ``benches/div2_tb.sp``
on the schematic.

C_L is the 30 fF estimated for the next stage, 5 fF of wire and the input gate
of the other latch (M7 gate capacitance with overlaps, read from the operating
point). R_on,23 is measured on a spare latch driven by the same 0.45 V sine
through 50 ohm, with both tails off, ``pbias`` at vdd/2 from a bench source
and both outputs held 0.1 V below vdd. It is the hold voltage divided by the
mean load current over the tracking half, with the centre-code legs on. The
gate is never pulled to a rail, so this is larger than the paper's equation 1
would give.

g_m,56 and R_on,14 are taken at the balanced point of a second spare latch in
its latching half. Its gates are AC-coupled, so a plain operating point would
leave them at ``vbias`` and ``pbias``. The deck therefore holds the M10 gate,
``pck`` and ``pckb`` with ``.ic`` at the extremes that the master's own nodes
reach in the running divider at the same corner, and reads the devices at
t = 0 of a short transient. A 0 V source ties the two outputs together to keep
the point balanced (it carries under 0.1 nA at every corner). R_on,14 is
1/g_ds of M1.

============== ==== ==== ==== ===========================
Check          tt   ss   ff   Limit
============== ==== ==== ==== ===========================
C_L (fF)       53.7 52.2 55.3
R_on,23 (ohm)  266  377  179  < 1/(2 pi f0 C_L)
R_on,23 limit  666  685  646
M10 gate (mV)  827  866  789
pck (mV)       218  186  256
pckb (mV)      1003 980  1025
g_m,56 (mS)    1.26 0.89 1.62
R_on,14 (ohm)  1310 1833 857
g_m,56 R_on,14 1.65 1.63 1.39 > 1
============== ==== ==== ==== ===========================

Results
-------

All figures come from the schematic, with centre codes unless a code is given,
from one run of each deck per corner with ``benches/run``. The outputs are
loaded with 30 fF MIM capacitors and 5 fF of wire per node in place of the CML
inputs.

============================== ====== ====== ====== ===========
Figure                         tt     ss     ff     Target
============================== ====== ====== ====== ===========
I frequency at 7.68 GHz (MHz)  3839.9 3840.2 3839.8 3840
I/Q error (deg)                -0.04  -0.02  -0.01  0
I duty (%)                     50.00  50.01  50.02  50
Q duty (%)                     50.01  50.02  50.01  50
I swing, single-ended p-p (mV) 541    360    529
I common mode (mV)             854    787    1004
``vbias`` while dividing (mV)  558    575    540
``pbias`` while dividing (mV)  604    576    632    vdd/2
Current (mA)                   1.79   1.34   2.16   < 2.0 at tt
I/Q error, trim_iq 0 (deg)     +7.58  +4.52  +9.85  > +3
I/Q error, trim_iq 63 (deg)    -7.46  -4.42  -9.63  < -3
I duty, trim_duty_i 0 (%)      45.53  fail   45.76  < 47 at tt
I duty, trim_duty_i 31 (%)     54.19  fail   53.97  > 53 at tt
I frequency at 6.6 GHz (MHz)   3299.9 3300.0 3299.8 3300
I frequency at 8.9 GHz (MHz)   4449.9 4450.0 4449.8 4450
I swing at 6.6 GHz (mV)        631    468    574
I swing at 8.9 GHz (mV)        448    243    476
============================== ====== ====== ====== ===========

The current includes the 20 uA of the ``pbias`` divider and excludes the
20 uA ``ibias``. ``div2_range_tb.sp`` also reports the Q frequency, which
agrees with I within 0.1 MHz at every corner.

At ss, ``trim_duty_i`` at 0 and at 31 leaves I with alternating periods, and
``div2_tb.sp`` counts both cases as failed (see the design notes). The duty
trim is required at tt only, where both ends meet their targets.

Design notes
------------

Tail trim on the tracking tail
  The first trim legs sat beside M9. Over the full code they moved the I/Q
  spacing from -0.3 to +1.2 degrees, because the tracking delay is set by the
  load RC and hardly by the tail current. The legs were moved to the
  regeneration tail M10, where a stronger hold delays the next transition.
  This was found with a SPICE prototype of the latch at tt, 7.68 GHz, before
  the schematic was drawn.

Centre offset from leg widths
  With the 32-unit leg drawn as 8 wide fingers and the small legs as single
  0.15 um devices, code 32 was 0.65 degrees off the centre, because the
  current per unit differs between wide and minimum-width devices. Every leg
  is now built from unit-width fingers (``ng`` equal to the weight), which
  brought the centre error to 0.09 degrees in the same prototype run.

No division at 8.9 GHz at ss
  With M2/M3 at 6 um, M7/M8 at 9.6 um and M9 at 14 um the prototype at ss
  (1.14 V, 125 C) passed the 8.9 GHz input through to the output (65 mV at
  8.9 GHz) instead of dividing. The tracking RC was too slow for the 56 ps half
  period. Raising the bias voltage (a 1.5 um diode) made it worse with those
  sizes. M2/M3 went to 12 um, M7/M8 to 16 um and M9 to 18 um, which divided at
  ss with 0.29 V of swing in the prototype.

Regeneration below unity
  With M1/M4 at 4.8 um and M5/M6 at 2.2 um (the sizes of table 2 of the
  paper), ``div2_tb.sp`` at tt gave g_m,56 R_on,14 = 1.27 mS x 688 ohm = 0.88.
  The 2.2 um pair had too little transconductance for the on-resistance of
  M1/M4 at this bias. M1/M4 went to 3.6 um and M5/M6 to 2.6 um while keeping
  S14 > S10 > S56. Both figures were taken with the probe gate at 0.9 V (see
  the next note).

Regeneration probe at a fixed gate
  ``div2_tb.sp`` applied the measured M10 gate peak to the regeneration probe
  through a vector that belonged to the first transient plot. After the later
  runs the vector no longer existed, so the ``alter`` failed with an error in
  the log and the probe stayed at its netlist value of 0.9 V. The check then
  read 1.48 at tt instead of the value at the real peak (0.81 V with the old
  bias). The peak is now kept in a shell variable, the probe gate is printed
  as ``gm_regen_mv``, and a missing peak counts as a failed check.

No division at ff
  ``div2_range_tb.sp`` at ff (1.26 V, -40 C) gave 3292.2 MHz at I and
  5001.3 MHz at Q with 63 mV of swing at 6.6 GHz, and 4437.7 MHz at I and
  4443.9 MHz at Q with 117 mV at 8.9 GHz. The waveforms showed no division at
  all. ``ip`` and ``in`` stayed within 3.4 mV of each other and only rippled at
  the clock rate around 1.13 V, 130 mV below vdd, and Q did the same. The
  reported frequencies came from this residue. Both latches had settled into
  their balanced state, which is stable when the gain around the two-latch
  loop is below unity. With ``vbias`` at 520 mV from the 2 um diode, the
  tails were too weak for the PMOS loads, which are strongest at ff and -40 C
  (R_on,23 170 ohm against 253 ohm at tt in ``div2_tb.sp``). The diode went to
  1.5 um, which raises ``vbias`` to 545 mV at ff and 565 mV at tt and gives
  the tails more current at every corner. ``div2_range_tb.sp`` then divided at
  all three corners (see the results). The current at tt rose from 1.62 mA to
  1.82 mA.

  Two other changes also divided at ff in copies of ``div2_range_tb.sp`` but
  were not kept. M2/M3 at 8 um divided at ff, but the I swing at 8.9 GHz at ss
  fell from 205 mV to 137 mV. M5/M6 at 3.0 um with M10 at 2.6 um gave only
  256 mV of swing at 6.6 GHz at ff.

No division when the oscillator drove the divider
  In the loop the real oscillator drove the divider, and the divider did not
  divide. The tank sits at about 0.73 V at tt, set by the oscillator's
  complementary pairs, while M1 to M4 and the duty legs took the clock
  DC-coupled and had been sized for a clock centred at vdd/2. A 0.475 V sine
  through 50 ohm with the real loads divided at a clock common mode of 0.60 V
  and 0.68 V and left the divider in its balanced state at 0.73 V. The PMOS
  gates were AC-coupled through C3 and C4 and biased through R3 and R4 from
  the new ``pbias`` of ``div2_bias``. The same drive then gave 3839.87 MHz
  from 7.68 GHz at both 0.60 V and 0.73 V, and the oscillator-driven chain
  divided at tt.
  A copy of ``div2_range_tb.sp`` at tt with a 0.475 V sine at 0.73 V common
  mode and 7.68 GHz gave 3839.91 MHz at I and 565 mV of swing.

Regeneration probe with AC-coupled gates
  After the change above, a DC operating point leaves every clocked gate of
  the regeneration probe at ``vbias`` or ``pbias``. A probe whose clocks
  stepped from vdd/2 to vdd/2 -/+ 0.45 V at 20 ps was tried first, in a copy of
  ``div2_tb.sp`` at tt. The M10 gate fell from 840 mV to 787 mV between 43 ps
  and 153 ps, the outputs were still falling (1.043 V at 153 ps, 1.026 V at
  303 ps), and the mismatch of the load legs tipped the latch soon after
  (7 mV between the outputs at 303 ps, 24 mV at 403 ps). No read time gave
  settled outputs with the gates at their running levels, so the gates are
  now held with ``.ic`` as described under Sizing.

Latched regeneration probe at ss
  The first held-gate probe had no tie between its outputs. ``div2_tb.sp`` at
  ss found a latched operating point with the outputs 780 mV apart and
  reported g_m,56 R_on,14 = 9.50, which says nothing about regeneration. The
  balanced point is unstable whenever the loop gain exceeds one, so the
  solver can land on either latched point. ``vgm_balance`` now ties the
  outputs. Because the two halves match, the tie leaves the balanced point
  in place and carries 18 pA at ss.

Start-up inside the measurement window at ss
  With its measurements starting at 3.5 ns, ``div2_tb.sp`` at ss reported
  3847.5 MHz from 7.68 GHz. A 12 ns copy of the same run showed successive
  I periods alternating by up to 0.45% between 2.6 ns and 4 ns and settling
  within 0.03% of 260.4 ps after 5 ns. The windows now start at 6.5 ns in
  ``div2_tb.sp`` and at 6 ns in ``div2_range_tb.sp``.

Alternating I period at ss with end duty codes
  ``div2_tb.sp`` at ss measured single I periods of 270.5 ps at
  ``trim_duty_i`` 0 and 246.7 ps at 31 instead of 260.4 ps, and reported
  duties of 45.41% and 49.77%. A 16 ns copy of the run at code 31 showed the
  I period alternating between about 274 ps and 247 ps from 5 ns to the end,
  each pair adding up to four input periods, so the division holds but I
  carries a half-rate component. The alternation decayed only from 3647.1
  and 4054.8 MHz at 5 ns to 3657.6 and 4040.4 MHz at 15 ns. The cause has not
  been found, and no fix has been tried. The deck now fails any case whose I
  or Q period is more than 0.5% off two input periods, which the earlier
  version did not check.
