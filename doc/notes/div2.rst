Divide-by-two
=============

Design
------

``div2`` is the toggle flip-flop of "Design and optimization of an ultra-wide
frequency range CMOS divide-by-two circuit" (Lu Bo, Mei Niansong, Chen Hu and
Hong Zhiliang, Journal of Semiconductors 31(11), 2010), section 3.1. Two
identical ``div2_latch`` cells are connected master-slave with the slave output
fed back inverted. The master tracks while ``ckp`` is high and drives I
(``ip``/``in``), which also clocks the CML feedback divider. The slave tracks
while ``ckn`` is high and drives Q (``qp``/``qn``), so Q lags I by a quarter of
the output period.

In each latch the input pair M7/M8 and its tail M9 work in the tracking half
with the clocked PMOS loads M2/M3. In the latching half M2/M3 turn off, and
the cross-coupled pair M5/M6 with its tail M10 holds the state against
M1/M4, which also replace the charge lost to leakage. M10 is off while the
latch tracks.

Every clocked gate is AC-coupled to the oscillator through a MIM capacitor and
biased through an rppd resistor (16 kohm on the tail gates, 3 kohm on the load
gates). The tails M9 and M10 take their DC level
from ``vbias``, the tracking loads M2/M3 and the duty legs from ``pbias``. The
oscillator's common mode (0.64 to 0.75 V, depending on the corner and on the
start-up) therefore never sets a device's operating point. M1/M4 take no
clock. Their gates sit on ``pbias`` itself, so they are plain mirrors of the
load reference and keep a high, steady R_on,14 through the latching half,
which makes the balanced state regenerate at every corner.

Bias
----

``div2_bias`` makes both levels from the 20 uA of ``ibias``, so the tails and
the loads follow one reference.

* M1 (1.2 um) sinks the 20 uA, and its gate is ``vbias`` once the divider
  has settled. M9, M10 and the tail legs of the latches are mirrors of M1
  with the clock on their gates.
* M7 (2.4 um, twice M1) mirrors 40 uA into the PMOS diode M8 (2.5 um), whose
  gate is ``pbias``. The tracking loads and the duty legs are then PMOS
  mirrors of M8 with the clock on their gates, and M1/M4 are mirrors of M8
  without it. ``pbias`` follows the PMOS threshold over process, supply and
  temperature, and it is a low-impedance node (1/g_m of M8, about 3 kohm,
  with C2 of 600 fF).

The tail gates and their coupling capacitors hold about 1 pF on ``vbias``,
which the 20 uA of M1 alone charges in about 30 ns, and ``pbias`` carries
C2 and, behind R3, the two C3 of 600 fF, which M8 alone settles with a time
constant of about 6 ns. For the first 15 to 24 ns after ``en`` rises a boost
drives both:

* M2 (eight times M1) mirrors 160 uA through the PMOS mirror M10/M11
  (32 um / 0.26 um) into the diode M13 (eight times M1) on ``vbias``. M1's
  own gate is a small node and settles within a nanosecond.
* M30 (four times M7) sinks 160 uA more from ``pbias`` into the diode M28
  (four times M8), fed through M32 and M29 (16 um each, the drop of M6 at
  four times its current). Both legs run at the density of the settled
  ones, so ``pbias`` keeps its level and has five times the g_m.
* The timer R1 (85 kohm) and C3 (290 fF) delays ``en``, and four inverters
  square the ramp into ``boost`` and ``settled``. ``boost`` is high while
  C3 charges.
* When ``settled`` rises, M14 stops M2, M15 turns the PMOS mirror off, M16
  takes M13 off ``vbias``, M29 and M31 open the ``pbias`` legs, and the
  transmission gate M26/M27 joins ``vbias`` to M1's gate. The boost then
  draws no current.

The load-gate resistors R3 are 3 kohm (R1 and R2 on the tail gates stay at
16 kohm). When the oscillator starts, its common mode falls by about half a
volt, and C3 carries that step onto the load gates. Through 16 kohm they
took tens of nanoseconds to come back, with the loads far too strong for
the tails, and the divider divided only 34 to 45 ns after the tank had its
swing (see the design failures below). With 3 kohm they are back within a
few nanoseconds. 3 kohm from each clock phase to ``pbias`` loads the tank
with 6 kohm differentially, against the coil's parallel loss of about
290 ohm.

``wakeup_tb`` (the oscillator and the divider from ``vco_en`` with all
their loads, ``signoff sim`` at each corner on the present design) gives:

=================================== ====== ====== ======
Figure                              tt     ss     ff
=================================== ====== ====== ======
tank at 90% of its swing (ns)       4.74   6.40   3.95
I divides with full swing (ns)      15.6   19.5   13.4
=================================== ====== ====== ======

Every deck that starts with ``en`` high begins from the settled state,
where the boost legs are off and ``vbias`` is M1's gate.

When ``en`` is low, M12 opens the mirror, M3 pulls ``vbias`` to vss, M17
empties C3, M6 opens the diode M8 and M9 pulls ``pbias`` to vss. The tails
are then off and the loads fully on, so every output rests at vdd and no
static path is left. At the enable edge the loads start strong and the
tails come up with ``vbias``, so the latch passes through states with weak
tails and strong loads, never the reverse.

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
0.15 um / 1.0 um finger in series with a 0.3 um switch per unit. The master's
legs follow ``trim_iq`` and the slave's follow its complement. The slave also
has one fixed unit leg, so both tails hold 32 units at code 32. A higher code
strengthens the master's regeneration, which delays I and narrows the I-to-Q
spacing.

The tracking loads carry five binary-weighted PMOS legs on each output (unit
0.15 um, switch 0.3 um). ``trim_duty_i`` switches legs onto ``ip`` and its
complement onto ``in``, with one fixed unit on ``in``, so both sides hold 16
units at code 16. A higher code lowers the load on ``ip`` and lengthens the
time that I spends high. ``trim_duty_q`` works the same way on Q. A duty code
also moves the I/Q spacing measured at rising edges.

Sizing
------

Every device has L = 0.13 um except the tail trim legs. S is W/L. A leg and its
switch count as 1 / (1/S_leg + 1/S_switch), 0.141 a unit on the tail and 0.769
a unit on the loads.

====== ======== ============ ==============================================
Device W (um)   S            Reason
====== ======== ============ ==============================================
M9     18       138          largest, tracking tail
M7, M8 16       123          above S23 with every duty leg on
M2, M3 12       92 to 117    R_on,23 below 1/(2 pi f0 C_L); 117 with 32 legs
M1, M4 6.0      46           above S10 with 64 tail units on, see below
M10    2.8      21.5 to 30.5 above S56 at code 0, below S14 at full code
M5, M6 2.6      20           smallest, g_m,56 R_on,14 > 1
C1     9.5x9.5  137 fF       clock on M9, tracking gain at 8.9 GHz, 125 C
C2     11 x 11  180 fF       keeps 0.65 to 0.85 of the clock on M10 at tt
====== ======== ============ ==============================================

The order S9 > S78 > S23 > S14 > S10 > S56 of section 3.2 of the same paper
holds at every code, with f0 = 4.45 GHz, half the highest input frequency.
``div2_tb`` computes it from the instance sizes and prints ``size_order_ok``.

M1/M4 and C1 are set against two limits. Without clock, M1/M4 must be weak
enough that g_m,56 beats their conductance at the balanced point at 125 C,
and strong enough to restore the high output within the 56 ps latching half
at 8.9 GHz and slow-cold, where too weak a load leaves the I periods ringing
after the start. More clock on M9 raises the tracking gain, which the escape
from the balanced state needs at ss with bcs passives at 8.9 GHz, and more
of it brings back the ringing at slow-cold. The range runs that fixed the
present values are listed under the design notes.

C_L is the 30 fF estimated for the next stage, 5 fF of wire and the input gate
of the other latch. R_on,23 comes from a spare latch driven by the 0.45 V sine
through 50 ohm, with both tails off, its load gates biased by a ``div2_bias``
of its own and both outputs held 0.1 V below vdd. It is the hold voltage
divided by the mean load current over the tracking half.

g_m,56 and R_on,14 are taken at the balanced point of a second spare latch in
its latching half, at trim_iq 32, 0 and 63. Its clocked gates are AC-coupled, so the
deck holds the M10 gate and ``pckb`` with ``.ic`` at the extremes
that the master's own nodes reach in the running divider at the same corner
and code, and reads the devices at t = 0 of a short transient. A 0 V source
ties the two outputs together to keep the point balanced. R_on,14 is 1/g_ds
of M1. Code 0 gives the least regeneration current and the smallest product.
Note that with M1/M4 unclocked the tied outputs settle where the M10
current pulls them down until M1/M4 saturate (0.68 V at ss), far below the
1.0 V that the running divider holds when balanced, so the product reads
about 14 and overstates the margin. The escape from the balanced state is
judged by ``div2_kick_tb`` and ``wakeup_tb`` instead.

The figures below come from ``div2_tb`` at each corner
(``signoff sim signoff/alcove.toml div2_tb --corner CORNER``), with the
divider and the load probe biased from the ``bias`` block.

====================== ====== ====== ====== ===========================
Check                  tt     ss     ff     Limit
====================== ====== ====== ====== ===========================
C_L (fF)               54.2   52.8   55.8
R_on,23 (ohm)          260    364    192    < 1/(2 pi f0 C_L)
R_on,23 limit (ohm)    660    678    641
R_on,14 in hold (ohm)  1705   2505   1294
``vbias`` (mV)         584    579    568
``pbias`` (mV)         540    473    635
M10 clock share, 0     0.85   0.87   0.83
M10 clock share, 32    0.74   0.78   0.70
M10 clock share, 63    0.65   0.71   0.59
g_m,56 (mS), code 32   0.64   0.48   0.74
R_on,14 (kohm), 32     24.4   31.8   21.2
g_m,56 R_on,14, 32     15.5   15.4   15.6   > 1
g_m,56 R_on,14, 0      15.4   15.2   15.4   > 1
g_m,56 R_on,14, 63     15.6   15.5   15.7   > 1
size order holds       yes    yes    yes
====================== ====== ====== ====== ===========================

R_on,14 in hold is the load probe's hold voltage over its mean load current
in the latching half, with the load gates at ``pbias``.

Results
-------

All figures come from the schematic, from one run of each deck per corner
with ``signoff sim``. ``div2_tb`` takes a 0.45 V sine at 7.68 GHz through
50 ohm and its 20 uA from the ``bias`` block, and loads each output with a
30 fF MIM capacitor and 5 fF of wire in place of the CML inputs.

============================== ====== ====== ====== ===========
``div2_tb``                    tt     ss     ff     Target
============================== ====== ====== ====== ===========
I frequency (MHz)              3839.7 3839.7 3839.7 3840
I/Q error (deg)                -0.04  -0.04  -0.04  0
I duty (%)                     50.01  50.02  50.01  50
I swing, single-ended (mV)     638    436    781
I common mode (mV)             853    874    863
Current (mA)                   2.17   1.66   2.59   < 2.0 at tt
I/Q error, trim_iq 0 (deg)     +6.08  +4.22  +8.26  > +3
I/Q error, trim_iq 63 (deg)    -6.02  -4.20  -8.10  < -3
I duty, trim_duty_i 0 (%)      45.34  46.54  45.13
I duty, trim_duty_i 31 (%)     54.35  53.25  54.53
Q duty, trim_duty_q 0 (%)      45.35  46.55  45.14
Q duty, trim_duty_q 31 (%)     54.32  53.23  54.50
Largest period step (ps)       0.003  0.002  0.003  < 1
Off, clock running (uA)        9.69   12.1   14.7
Off, clock stopped (uA)        0.009  0.066  0.010  leakage
Failed checks                  0      0      0      0
============================== ====== ====== ====== ===========

These runs are of the present design (load-gate resistors of 3 kohm and the
boost of both bias levels), ``signoff sim`` at each corner with ``--at
temp`` given, run side by side with other work, so their CPU time is not
quoted; the earlier round took 317 to 352 CPU seconds a corner. The current
at tt misses its 2.0 mA target by 0.17 mA. The boost legs add leakage with
the divider off and the clock stopped (66 nA at ss against 45 nA before).
The runs of the earlier bias, with an ideal 20 uA source, gave 2.16, 1.74
and 2.52 mA, and ``vbias`` with the ``bias`` block sits 2 mV higher at tt,
11 mV lower at ss and 7 mV higher at ff than with the ideal source; the
current follows it. Earlier, M1/M4 were made to conduct through the
tracking half as well and C1 put more clock on M9, which raised the current
from 2.03 mA.

The range, wake-up and kick tables below were run with the first feedback
divider (``cml_div2`` without tails) on I and Q. Its replacement with a tail
per latch (``doc/notes/feedback.rst``) first loaded each output with about
33 fF through 16 um clock pairs, and the balanced state then no longer
escaped at ss (``div2_kick_tb`` and ``wakeup_tb``). With 8 um clock pairs and
55 fF coupling capacitors, which load the outputs about as the first divider
did, the same commands on commit f4c996c gave:

==================== ======== ======== ========= ====== ====================
Run                  8.9 GHz  step     swing at  failed kick escape,
                     err, %   (ps)     8.9 GHz          wake-up (ns)
==================== ======== ======== ========= ====== ====================
tt                   0.02     0.02     513       0      1.35
ss                   0.18     0.59     348       0      2.65, 51.9
ff                   0.01     0.004    633       0      1.09
ss, -40 C            0.90     2.84     450       0
ff, 125 C, 1.14 V    0.14     0.35     413       0
ss, bcs passives     0.24     0.61     371       0
ff, wcs passives     0.13     0.45     565       0
==================== ======== ======== ========= ====== ====================

The 6.6 GHz case stays under 0.07% everywhere. Slow-cold at 8.9 GHz holds
the least margin, with successive periods still alternating by 2.8 ps at
3 ns after the start.

``div2_range_tb`` prints the largest deviation of eight I and Q periods from
two input periods and the largest step between successive periods. It fails a
case above 1% or below 150 mV of swing at I. The clock amplitude is the one
reached at ``ckp``.

The table holds the runs of the present design (load-gate resistors of
3 kohm, boost of both bias levels). The five rows of ``signoff/alcove.toml``
come from ``signoff sim signoff/alcove.toml div2_range_tb`` with ``--corner
tt --at temp=27``, ``--corner ss --at temp=125``, ``--corner ff --at
temp=-40``, ``--corner ss --at temp=-40`` and ``--corner ff --at temp=125
--at vdd=1.14``, and the two passives rows from ``signoff sim
crossings/passives.toml div2_range_tb --corner ss_bcs`` and ``--corner
ff_wcs``. They ran side by side with other work, so no CPU time is quoted
(about 90 s a run before, 45 s for a single crossing).

==================== ======== ======== ======== ======== ======
Corner               ck (mV)  6.6 GHz  8.9 GHz  swing    failed
                     6.6/8.9  err, %   err, %   6.6/8.9
==================== ======== ======== ======== ======== ======
tt                   413/370  0.02     0.02     770/520  0
ss                   418/377  0.03     0.15     574/354  0
ff                   409/366  0.02     0.02     892/640  0
ss, -40 C            409/365  0.03     0.63     696/455  0
ff, 125 C, 1.14 V    415/375  0.05     0.22     602/416  0
ss, bcs passives     420/380  0.08     0.22     560/374  0
ff, wcs passives     407/360  0.01     0.07     891/576  0
==================== ======== ======== ======== ======== ======

The largest step between successive periods is 1.74 ps at slow-cold 8.9 GHz
and at most 0.58 ps elsewhere. Slow-cold and fast-hot-low at 8.9 GHz hold
the least margin: with the load-gate resistors at 16 kohm they gave 0.90%
and 0.14%, at 4 kohm 0.54% and 0.95%, at 2 kohm 0.48% and 2.20% (a
failure). With the 80 uA mirror that fed ``vbias`` at every moment, the
slow-cold case gave 7.85% (see the design notes). Before the present latch
three cases failed (ss 2.05% and fast-hot-low 1.15% at 8.9 GHz, ss with bcs
passives 2.87% at 6.6 GHz).

``wakeup_tb`` (``signoff sim signoff/alcove.toml wakeup_tb --corner CORNER
--at temp=T``, and ``--corner ff --at temp=125 --at vdd=1.14`` for
fast-hot-low), 35 ns runs of the present design:

==================== ====== ====== ====== =============
Figure               tt     ss     ff     ff, 125 C,
                                          1.14 V
==================== ====== ====== ====== =============
osc_mhz              7719.5 7879.0 7537.2 7602.1
osc_start_ns         4.74   6.40   3.95   4.57
divide_ns            15.6   19.5   13.4   15.9
i_peak_final_mv      607    341    771    346
==================== ====== ====== ====== =============

The first loop's bias with 16 kohm load-gate resistors gave 42.8, 51.9 and
37.4 ns at tt, ss and ff in 60 ns runs (403, 391 and 421 CPU seconds), and
49.9 ns at fast-hot-low. ``div2_wakeup`` now allows 25 ns, which leaves
5.5 ns of margin at ss.

``div2_kick_tb`` starts the divider balanced at 7.68 GHz and full swing and
prints the time until I divides (``escape_ns``, the worst of the three code
sets), from ``signoff sim signoff/alcove.toml div2_kick_tb --corner CORNER``,
with ``--at temp=-40`` for slow-cold and ``--at temp=125 --at vdd=1.14`` for
fast-hot-low. Every column is a run of the present design. The deck starts
with ``en`` high, in the settled state, where the boost legs are off.

======================== ====== ====== ====== ========= =============
Figure                   tt     ss     ff     ss, -40 C ff, 125 C,
                                                        1.14 V
======================== ====== ====== ====== ========= =============
clock at ``ckp`` (mV)    342    347    338    340       345
balanced level (mV)      1097   1039   1156   1026      1048
escape, centre (ns)      1.35   2.65   1.09   1.35      5.25
escape, codes 0 (ns)     0.70   1.22   0.56   0.95      2.51
escape, full codes (ns)  0.56   1.09   0.56   0.57      2.38
I peak, centre (mV)      444    289    539    424       246
======================== ====== ====== ====== ========= =============

Fast-hot-low misses the 4 ns of ``div2_balanced_escape`` at centre codes
(the row itself is judged at tt, ss and ff). Its growth is about 1.5 times
an output period, close to the 1.35 of the latch that stayed balanced in the
wake-up at ss. The latch before this change, in the same deck at ss, took
4.99 ns at centre codes (2.26 and 2.13 ns at the end codes, 131 CPU seconds),
exactly as long as fast-hot-low takes now, and that latch stayed balanced in
the wake-up at ss. Fast-hot-low is therefore the corner with the least
margin. In ``wakeup_tb`` there I divides at 15.9 ns (table above); with the
first loop's bias and 16 kohm load-gate resistors it took 49.9 ns.

Design notes
------------

Division 34 to 45 ns after the tank's swing
  With the bias of the first loop on transistors, ``wakeup_tb`` gave I with
  full swing 42.8, 51.9 and 37.4 ns after ``vco_en`` at tt, ss and ff, 34 to
  45 ns after the tank reached 90% of its swing, against the few
  nanoseconds that the plan asks. A copy of the deck at tt with the bias
  nodes written out (40 ns, run outside CI) showed the cause. When the tail
  of the oscillator turns on, the tank's common mode falls by about half a
  volt, C3 carries the fall onto the load gates ``pckb``, and they went from
  +14 mV to -285 mV at 4 ns and came back through R3 (16 kohm with 600 fF,
  about 10 ns) to only 400 mV by 28 ns. Their current through R3 also held
  ``pbias`` down, which M8 alone settles with about 6 ns, so ``pbias`` was
  still rising at 40 ns. Until the loads had weakened, the outputs sat near
  vdd (common mode 1.17 V at 10 ns), and the division began at 33 ns.

  Four attempts, each in copies of ``wakeup_tb`` and ``div2_range_tb`` run
  with ``signoff sim`` outside CI:

  * R3 at 2 kohm: I divided at 23.5 ns at tt, with ``pbias`` now the slow
    node. Adding the ``pbias`` boost legs gave 15.0, 21.2 and 12.0 ns, and a
    ``vbias`` boost of 160 uA instead of 80 uA gave 12.5, 16.9 and 10.7 ns.
    But 2 kohm from each clock phase loads the tank, and ``div2_range_tb``
    at fast-hot-low, whose clock comes through the coil's 145 ohm, failed at
    8.9 GHz (2.20% against 1%, clock 366 instead of 377 mV).
  * 16 kohm with an NMOS switch (2 um) across R3 while ``boost`` is high:
    the switch conducts harder when ``pckb`` swings low, so it rectified the
    clock and pushed the load gates up. At ss the divider stayed balanced
    to the end of the 35 ns run, at tt it did not divide within it, and
    slow-cold 8.9 GHz rose to 1.00%.
  * The switch (4 um) in series with 1.6 kohm, which is nearly linear:
    12.5, 23.5 and 9.4 ns, but its capacitance on the load gates cut the
    clock at slow-cold to 363 mV, and slow-cold 8.9 GHz failed (1.05%).
  * The boosts alone with R3 at 16 kohm: 28.6 ns at tt and no division
    within 35 ns at ss.

  R3 at 4 kohm gave 14.0, 18.3 and 12.0 ns, with slow-cold 0.54% and
  fast-hot-low 0.95% at 8.9 GHz; at 3 kohm, kept, 15.6, 19.5 and 13.4 ns
  with 0.63% and 0.22%. The fast-hot-low error does not move steadily with
  R3 (0.14% at 16 kohm), so that case stays the one to watch. The row
  ``div2_wakeup`` now allows 25 ns and ``wakeup_tb`` runs 35 ns. I still
  divides 9 to 13 ns after the tank has its swing, not a few ns: the bias
  settles in about 6 ns after the tank's common-mode fall, and at ss the
  balanced state then takes about 3 ns to escape (``div2_kick_tb``). That
  remainder stays in ``signoff/pending``.

Stuck in the balanced state at ss (R1)
  In the whole IP at ss the divider settled into a state with both outputs of
  each latch equal and never divided. ``wakeup_tb`` at ss, with the divider
  nodes written out, showed the cause in two parts. First, the old bias
  needed tens of nanoseconds after ``en`` rose: ``vbias`` reached 0.20 V at
  5 ns and 0.46 V at 40 ns, and ``pbias`` fell from vdd only to 0.83 V at
  40 ns and 0.64 V at 64 ns, so the oscillator started (66 ns) with loads far
  weaker than the tails and the outputs of I sat at 0.1 to 0.4 V. Second,
  with the bias settled and the outputs near vdd, the divider stayed balanced
  with all four outputs within 1 mV of each other (0.96 V, 23 mV of ripple)
  while the tank grew slowly to 0.37 V single-ended, 100 ns after enable. A
  short run of the range deck at ss with the swing growing over 10 ns
  (``tau_start`` 10 ns, 0.32 V at the input) did the same, 31 mV of swing,
  while a start over 0.5 ns divided. The loads were too strong for the tails
  at 125 C for the balanced state to be unstable at the oscillator's swing.
  ``pbias`` is now held at vss while disabled, so the loads lead the tails at
  enable, and M8 went from 2 um to 2.5 um, which divided in the slow-start
  run (264 mV). The diode fix of the first review is replaced by the PMOS
  mirror, which moves ``pbias`` with the PMOS threshold rather than by a few
  millivolts.

  With these changes ``wakeup_tb`` at ss still left all four outputs
  balanced to the end of the 100 ns run, 23 ns after the tank reached 90% of
  its swing (``divide_ns`` = 1000), with the bias settled (``vbias`` 0.54 V,
  ``pbias`` 0.51 V in a copy with M8 at 2 um). ``div2_kick_tb`` shows the
  cause directly. With the clock on M1/M4 through C4 (25 fF), the latch
  started balanced at ss with 0.34 V of clock took 4.99 ns to divide at
  centre codes, and in a 16 ns copy with the waveforms written out its
  differential grew only 1.35 times an output period (0.31 V of clock took
  8.1 ns there). That loop gain is too close to one, and in the wake-up at
  7.9 GHz it stayed below one. The clock that C4 put on M1/M4 turned them on harder
  in exactly the latching half, so R_on,14 at the balanced point was low
  (g_m,56 R_on,14 1.07 at code 0 at ss). M1/M4 now sit on ``pbias`` with no
  clock. The 16 ns copy then escaped in 2.1 ns (2.5 times an output period)
  with M1/M4 at 4.4 um, and the final sizes of the next note give 2.39 ns in
  the deck itself. ``wakeup_tb`` at ss divides at 90.8 ns with either size,
  14 ns after the tank reaches 90% of its swing. The held probe of
  ``div2_tb`` still reads the balanced point, but only the kick deck and the
  wake-up judge the escape.

Dead at slow-cold and fast-hot-low (R9)
  ``div2_tb`` at ss with -40 C and at ff with 125 C and 1.14 V only followed
  the clock, and 40 ns runs of ``div2_range_tb`` gave no division at 6.6 GHz
  at slow-cold and a 32 mV residue at fast-hot-low. The fixed vdd/2 level of
  the load gates does not track the tails' mirror bias. With the load gates
  on the PMOS mirror, the diode size sets the balance. ``div2_range_tb`` with
  M1 1.5 um, M7 3 um and M8 3 um divided at fast-hot-low but at slow-cold
  8.9 GHz gave I periods alternating by up to 16 ps and growing (5.3% off two
  input periods). M8 at 2 um divided at slow-cold and left a 36 mV balanced
  residue at 8.9 GHz at fast-hot-low, and M8 at 4 um failed at slow-cold. More
  tail current (M1 1.2 um, M7 2.4 um) with M8 at 2 um divided at all seven
  corners and crossings, and M8 went to 2.5 um for R1 (see above). M1 at
  1.0 um gave alternating periods at slow-cold 8.9 GHz again (3.9%). With
  M8 at 2.5 um and the latch of R3 below, the hot corners failed instead, see
  the next note for how the latch now serves all seven.

Ringing and late division at 8.9 GHz with unclocked M1/M4
  With M1/M4 at 4.4 um on ``pbias`` and C1 at 97 fF, ``div2_range_tb`` passed
  at ss (0.18% at 8.9 GHz) and at fast-hot-low (0.09%), which had failed
  before, but failed at slow-cold (1.51%, steps of 5.0 ps) and at ss with
  bcs passives (2.72%), both at 8.9 GHz. A copy of the deck with only the
  8.9 GHz case, run for 8 ns with the waveforms written out, showed two
  causes. At slow-cold the divider divided from 0.8 ns, but its I periods
  rang (249, 208, 233 ps) for about 4 ns, because the weak unclocked loads
  left each latched high level short of its rail and so carried it into the
  next period. At ss with bcs passives the divider stayed balanced until
  about 2.9 ns and then divided. Its differential grew 3.5 times an output
  period, but the deck gives no noise, so it starts from a numerical seed of
  microvolts.

  The two corners pull the sizes in opposite directions. In that copy, with
  the ss-bcs and slow-cold errors at 8.9 GHz:

  =========================================== ========= =========
  Change from the above                       ss, bcs   slow-cold
  =========================================== ========= =========
  M1/M4 5.6 um                                2.25%     0.30%
  M1/M4 6.6 um                                1.65%     0.09%
  M1/M4 5.6 um, M2/M3 9 um                    0.16%     10.6%
  M1/M4 6.0 um, M2/M3 10 um                   2.77%     6.56%
  C4 of 10 fF back on M1/M4                               0.49%
  C4 of 10 fF, M2/M3 10 um                    0.18%     8.14%
  M1/M4 5.6 um, C1 9 x 9 um                   0.15%     0.73%
  M1/M4 5.6 um, C1 10 x 10 um                 0.03%     1.22%
  M1/M4 5.0 um, C1 8.5 x 8.5 um               0.26%     0.90%
  M1/M4 6.6 um, C1 9 x 9 um                   2.17%     0.20%
  M1/M4 6.0 um, C1 9.5 x 9.5 um (kept)        0.11%     0.60%
  =========================================== ========= =========

  Scaling the whole latching section by 1.4 (M5/M6 3.6 um, M10 3.9 um, legs
  0.21 um, M1/M4 6.2 um, C2 13 x 13 um) made the divider divide by three at
  slow-cold 8.9 GHz, and M9 at 24 um with C1 at 9.5 x 9.5 um stopped it
  dividing there. Both make the latch too strong for the input pair to
  overturn within 56 ps.

Regeneration order only at centre codes (R3)
  With M10 at 2.4 um (S 18.5) and legs of 0.15 um / 0.78 um, S10 ran from 18.5
  at code 0 to 29.8 at code 63, below S56 (20) at one end and above S14 (27.7)
  at the other. The legs also loaded the 97 fF coupling capacitor, and
  ``div2_tb`` at tt gave 0.76 of the clock on the M10 gate at code 0 and 0.54
  at code 63. g_m,56 R_on,14 at code 0 was 1.00 at tt and 0.85 at ff. M10
  went to 2.8 um, M1/M4 to 4.4 um and the leg length to 1.0 um, which put the
  order in place but gave 0.74 at ff at code 0. C2 at 180 fF and C4 at 25 fF
  then raised it to 1.38 at ff, because M10 gets more clock and M1/M4 less.
  The I/Q trim range fell from ±7.5 to ±5.9 degrees at tt.

Alternating I period at ss with end duty codes
  ``div2_tb`` at ss measured I periods alternating between about 274 ps and
  247 ps at ``trim_duty_i`` 0 and 31. The deck now prints the largest step
  between successive I and Q periods over six periods at every code
  (``period_step_max_ps``) and fails any step above 1 ps.

Disabled divider with the clock running
  With ``en`` low and the clock still running, the tail gates swing around
  vss and conduct near the clock peaks while the loads are on, so the divider
  draws a few microamperes (``off_running_ua``). With the clock stopped it
  draws only leakage (``off_stopped_ua``). In the IP the oscillator and the
  divider share ``vco_en``, so the first case only arises in the bench.

Tail trim on the tracking tail
  The first trim legs sat beside M9. Over the full code they moved the I/Q
  spacing from -0.3 to +1.2 degrees, because the tracking delay is set by the
  load RC and hardly by the tail current. The legs were moved to the
  regeneration tail M10. This was found with a SPICE prototype of the latch
  at tt, 7.68 GHz, before the schematic was drawn.

Centre offset from leg widths
  With the 32-unit leg drawn as 8 wide fingers and the small legs as single
  0.15 um devices, code 32 was 0.65 degrees off the centre, because the
  current per unit differs between wide and minimum-width devices. Every leg
  is now built from unit-width fingers (``ng`` equal to the weight).

No division at 8.9 GHz at ss
  With M2/M3 at 6 um, M7/M8 at 9.6 um and M9 at 14 um the prototype at ss
  passed the 8.9 GHz input through to the output instead of dividing. M2/M3
  went to 12 um, M7/M8 to 16 um and M9 to 18 um.

Regeneration probe at a fixed gate
  ``div2_tb`` once applied the M10 gate peak through a vector of the first
  transient plot. After later runs the vector no longer existed, the
  ``alter`` failed and the probe stayed at 0.9 V. Levels now travel in shell
  variables, and a missing level counts as a failed check.

No division when the oscillator drove the divider
  The tank sits at about 0.73 V at tt, while M1 to M4 had taken the clock
  DC-coupled and had been sized for a clock centred at vdd/2. The PMOS gates
  were AC-coupled through C3 and C4. C4 has since gone, and M1/M4 take no
  clock (see R1).

Latched regeneration probe at ss
  The first held-gate probe had no tie between its outputs and found a
  latched point at ss (g_m,56 R_on,14 = 9.50). ``vgm_balance`` now ties the
  outputs.

Start-up inside the measurement window at ss
  With its measurements starting at 3.5 ns, ``div2_tb`` at ss reported
  3847.5 MHz from 7.68 GHz. The windows now start at 6.5 ns.

Bias too slow for the oscillator's fast start
  Once the oscillator reached its swing within 10 ns of ``vco_en``,
  ``wakeup_tb`` gave no division at tt or ss within 30 ns, and I showed only
  the injected noise (0.6 mV at tt). A copy of the tt deck with the bias nodes
  written out showed ``vbias`` at 0.05 V and ``ibias`` at 0.09 V 12 ns after
  the enable: ``vbias`` was the gate of M1 itself, so the 20 uA reference had
  to charge the tail gates and their coupling capacitors (about 1 pF) alone,
  which takes about 30 ns. With the oscillator's old start at about 60 ns
  this had been hidden. ``vbias`` then came from its own diode M13 fed with
  80 uA by a mirror that ``en`` switched (M2, M10, M11, M12), which cost
  160 uA more while enabled. The wake-up divided at tt, ss and ff, but in
  the clean-clone CI run of commit 1739196 the range deck at slow-cold gave
  a 7.85% period error at 8.9 GHz, where the earlier bias gave 0.60%. See
  the next note.

Slow-cold range lost to the boost mirror's ratio error
  An operating-point deck with two ``bias`` blocks, one feeding the 80 uA
  mirror bias and one the bias with ``vbias`` on M1's gate, read ``vbias``
  and a copy of the tail M9 (18 um, drain held at 0.3 V) and of a load (6 um,
  drain at 0.6 V) on each:

  ========================= ====== ====== ====== ========= ============ ======== ========
  Figure                    tt     ss     ff     ss, -40 C ff, 125 C,   ss, bcs  ff, wcs
                                                           1.14 V
  ========================= ====== ====== ====== ========= ============ ======== ========
  ``vbias``, M1's gate (mV) 590.2  585.0  572.6  667.0     475.3        601.2    552.4
  ``vbias``, mirror (mV)    581.8  570.4  572.9  648.9     478.0        581.9    556.5
  tail copy, M1 (uA)        304    264    324    278       286          310      254
  tail copy, mirror (uA)    276    226    325    221       294          256      267
  load copy, M1 (uA)        136    111    152    105       136          132      120
  load copy, mirror (uA)    123    95     152    82        139          108      126
  ========================= ====== ====== ====== ========= ============ ======== ========

  At slow-cold the mirror left the tails 21% and the loads 22% weaker than
  the earlier bias. M2's drain sat at 0.39 V against M1's 0.67 V, and M11's
  source-drain voltage was 0.42 V against M10's 0.68 V (M12 dropped 74 mV at
  160 uA). Both differences lower the current of short-channel devices in
  the same direction, and both grow as the supply falls and the thresholds
  rise. At ff they cancel, which is why fast-hot-low still divided. A
  cascode holding M2's drain at M1's V_GS (0.67 V) would put M10's drain
  near 0.77 V and leave M10 about 0.3 V of source-gate voltage at 1.14 V,
  below its threshold.

  The 80 uA is now only a start-up boost. A timer (R1, C3 and four
  inverters) ends it 15 to 24 ns after the enable, and a transmission gate
  then joins ``vbias`` to M1's gate, so the settled bias is the earlier one.
  The mirror devices went to 16 um (M10/M11) and 8 um (M12), which raises
  M2's drain and leaves the boost level 11 mV below M1's at slow-cold
  instead of 18 mV. Four hand-overs were tried in a transient copy of the
  bias with the whole divider on it and no clock, at tt and slow-cold. With
  the mirror cut by a PMOS in series with M12, its source node floated, M11
  conducted backwards from ``vbias`` through M10 and M2, and ``vbias``
  settled 34 mV low at tt and 70 mV low at slow-cold. M2 is now cut at its
  source (M14) and the mirror's gate pulled to vdd (M15). With M13 cut a few
  inverter delays after the mirror stopped, ``vbias`` dipped 18 and 28 mV
  below its final value and took 15 ns to recover. With M11 feeding M13 on a
  node of its own that a switch joined to ``vbias``, the switch's
  resistance at slow-cold (gate 0.5 V above the node) left ``vbias`` 66 mV
  low at the hand-over. Stopping M2, the PMOS mirror and M13 on the same
  edge gives a peak on ``vbias`` of under a nanosecond, which the tail gates
  behind their resistors do not follow. That one was kept, and a wider M15
  barely lowered the peak. The boost also stopped drawing 160 uA once
  settled. (The boost is now 160 uA and drives ``pbias`` as well, see the
  bias section and the next notes.)

  With the change, ``div2_range_tb`` divides at all seven corners and
  crossings (0.55% at slow-cold 8.9 GHz), and ``wakeup_tb``,
  ``div2_kick_tb`` and ``div2_tb`` pass at tt, ss and ff. The results
  section lists the runs.

Faster load-gate bias tried and dropped
  With R3 cut from 16 to 4 kohm, the load gates settled 2.5 ns after the
  enable instead of about 10 ns, and ``wakeup_tb`` (30 ns run) divided at tt
  after 23.3 ns and at ff after 19.7 ns, but not at ss within the run. The
  range deck then failed at slow-cold at 8.9 GHz (5.2% period error and a
  17.6 ps period step, against 0.6% with 16 kohm). The range of the divider
  matters more than a wake-up of a few tens of ns against the 3 us of
  relock, so R3 stayed at 16 kohm and the wake-up run was 60 ns long. With
  the present latch and the boost of both bias levels, 3 kohm divides at
  every corner and crossing of the range deck and was kept (see the first
  of these notes).

Benches
-------

=================== ===========================================================
Deck                What it runs
=================== ===========================================================
``div2_tb``         7.68 GHz sine drive through 50 ohm, ``bias`` block,
                    30 fF + 5 fF loads; centre, trim_iq 0 and 63, each duty
                    trim 0 and 31; period steps, regeneration at three codes,
                    size order, current with ``en`` low
``div2_range_tb``   ``bias`` block, both ``cml_buf`` with 150 fF mixer load,
                    ``cml_div2`` on I and its dummy on Q; 6.6 and 8.9 GHz from
                    a source of the tank's loss resistance (145 ohm per side)
                    whose swing and common mode (0.64 to 0.70 V) grow over
                    0.5 ns; eight I and Q periods from 3 ns
``div2_kick_tb``    ``bias`` block and the loads of ``div2_range_tb``; 7.68 GHz at
                    full swing through 145 ohm per side from the first cycle,
                    all four outputs held at their operating-point mean by
                    ``.ic`` and released, thermal noise of the loads (1.4 uA
                    rms across each output pair) as the only seed; centre,
                    all-zero and full-scale codes, 8 ns each
``wakeup_tb``       ``bias``, ``vco`` in band 9 with vtune at ``vmid``, the
                    divider and all its loads with ``cml2cmos``; ``vco_en``
                    rises at 0.5 ns from the disabled state and the tank starts
                    from its own thermal noise
=================== ===========================================================

``divide_ns`` is the time from the enable edge to the first rising edge of I
after which every I period is within 1% of two oscillator periods and every
period's differential peak is at least 90% of the last one's, with at least
20 such periods before the end of the run. A run in which I never divides
prints 1000. ``osc_start_ns`` is the time until the tank's differential swing
first reaches 90% of its final peak-to-peak.

The oscillator's tail gate carries 2.3 pF that only its own 20 uA charges, so
the tank starts about 60 ns after ``vco_en`` at tt, and the wake-up run must
last 100 ns.
