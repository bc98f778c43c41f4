Phase detector, charge pump and loop filter
===========================================

Phase detector
--------------

The detector (``pfd``) is the tri-state type built from two kit flip-flops
(``sg13g2_dfrbp_1``, D tied high). ``ref`` clocks the up flop and ``fb`` the
down flop. When both Q outputs are high, a transistor-level AOI gate
(M1 to M6) pulls ``rstb`` low and clears both flops. The same gate holds
``rstb`` low while ``en`` is low.

The reset pulse is set by the flop delays and the AOI gate alone, with no
added delay stage. The flops' Q outputs drive only the AOI gate, and the four
outputs are taken from Q_N, to keep the reset loop fast enough for the slow
corner. The width of the AOI pull-down stack (0.8 µm) was chosen to place the
pulse inside the 250 to 500 ps window at both slow and fast corners. Because
the pulse is made of gate delays alone, its ratio from ss to ff is about 1.93
and the margin is small at both ends.

Each output pair is made from Q_N. The complement goes through two inverters
and the true output through a pass gate (M*1, M*2) and one inverter, which
stands in for the missing inverter delay. A cross-coupled pair of ``inv_2``
cells (xk*1, xk*2) joins each true output to its complement, so that the two
cross together near mid-supply on both edges and the steering pair in the
pump is never both off or both on for long. The pair keeps the widths of
``up`` and ``upb`` within 3 ps of each other at every corner, where they
differed by 22 ps without it. ``upb`` still leads ``up`` by 6 to 12 ps on
both edges (pfd_tb).

The detector needs time to leave reset after ``en`` rises, because the AOI
gate must release ``rstb`` and the flops must recover. A ``ref`` edge 2.1 ns
after ``en`` is answered at every corner, and one 0.22 ns after it is missed
at ss (pfd_tb, ``en_to_ref_ps_*`` and ``answered_*``). The sequence must
therefore release ``pfd_en`` half a reference period (2.08 ns) away from the
``ref`` edges.

Charge pump
-----------

The pump (``cp``) steers its up and down currents between ``vout`` and a
dummy node. An amplifier (MD*) holds the dummy node at ``vout``, so the
current sources see no step in drain voltage when a pulse starts. A replica
branch, one tenth of the output branch with the same finger widths and
always-on switches, is held at ``vout`` by a second amplifier of the same
design (MA*), which drives the gate of the up sources (``vbp``). This sets
the up current equal to the down current at every ``vout``.

Both amplifiers are single-stage folded cascodes with complementary input
pairs, so that one pair conducts anywhere in the 0.3 V to vdd - 0.3 V range.
The NMOS pair (MxN1, MxN2, 10 µA tail) folds into 10 µA PMOS sources under
PMOS cascodes, and the PMOS pair (MxP1, MxP2, 10 µA tail) folds into a
low-voltage cascode NMOS mirror (MxN4 to MxN7). MD* is connected as a
follower with its output on the dummy node. MA* takes the replica node on
its non-inverting input and ``vout`` on the other, and its output pole on
the 2 pF of ``vbp`` is the dominant pole of the replica loop. The cascode
gates come from two diodes: ``vcn`` from a narrow NMOS diode (MC1) fed with
5 µA, and ``vcp`` from a wide PMOS diode (MC3) fed with 5 µA. In an
operating-point copy of the cp_tb pump (switches idle, bias block), both
amplifiers held their nodes within 2.2 mV of ``vout`` over 0.3 V to
vdd - 0.3 V at tt, ss, ff and ss at -40 °C, where the first complementary
amplifiers were up to 14 mV off.

Each steering switch has its own driver in the pump, an ``inv_2`` into an
``inv_8``, so that the switch gates see fast edges and each pair switches
at points that no longer move with ``pup`` and ``ndn``. The down pair takes
one more inverter on each side, so that the ``vout`` switch (MSN1) follows
the inverse of ``dnb`` and the dummy switch (MSN2) the inverse of ``dn``. The detector's complements lead
their true outputs by 6 to 12 ps, so the up pair closes its ``vout``
switch before it opens the dummy switch and opens it first at the end. The
down pair now does the same, and the lead costs both sides the same charge.
The inputs of each pair must therefore be complements.

The 20 µA ``ibias`` is sunk by MB1 and mirrored to 125 µA units. The base
unit is always on, ``gain0`` adds one unit and ``gain1`` adds two, so
Icp = 125 µA × (gain + 1). Every unit has a series switch in its source, and
MB1 and the replica have matching switches, to keep the current densities
equal. The pump draws 361 µA from its supply at tt with gain code 01 and up
on (``idd_ua`` of cp_tb), 305 µA at ss and 400 µA at ff.

``en`` low pulls ``vbn`` to vss and ``vbp`` to vdd, which turns off the units,
the amplifiers, their tails and the cascode gate bias. ``preset`` high
enables a 60 µA NMOS follower of ``vmid`` and connects it to ``vout``
through a transmission gate. The detector must be held off (its ``en`` low)
during preset, because the follower cannot overdrive a 250 µA pulse.

The dummy node has a 1 pF MIM capacitor. Its amplifier can source or sink
only about its 10 µA fold current, so long one-sided pulses during
acquisition pull the dummy node away from ``vout`` until the loop nears
lock.

.. list-table:: Pump ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - up, upb, dn, dnb
     - in
     - steering pulses from the detector
   * - vout
     - out
     - pump output (vtune)
   * - ibias
     - in
     - 20 µA from the bias block
   * - en
     - in
     - high to enable
   * - preset
     - in
     - high drives vout to vmid
   * - vmid
     - in
     - preset target, vdd/2
   * - gain1, gain0
     - in
     - pump current code
   * - vdd, vss
     - supply
     -

Loop filter
-----------

The filter (``lpf``) is R1 (rppd, w 2 µm, l 71.86 µm) in series with C1
(four cap_cmim plates of 63.2 µm × 63.2 µm) from ``vin`` to vss, with C2
(one cap_cmim plate of 23.4 µm × 23.4 µm, 0.82 pF) across it. The vtune
node adds the rest of the 1.2 pF. That load was estimated as 0.32 pF for the
two oscillator varactors at vtune = 0.6 V (from an AC run of the varactor
pair as it appears in the oscillator schematic) plus 55 fF for the pump
switches, the monitor gates and wiring. The varactor part changes from
0.18 pF at 0.9 V to 0.46 pF at 0.3 V, so C2 varies with vtune. The MIM
area of the filter is 16,525 µm² (15,977 µm² for C1 and 548 µm² for C2).

The detector and the pump contain no resistors. The filter resistor's value
is computed from its geometry as in the bias notes (section Resistor values),
at the typical corner and 27 °C. It is 10.0% higher at ``res_wcs`` and 10.0%
lower at ``res_bcs``, which with the temperature gives the ss and ff figures
of ``lpf_tb`` below to 0.3%.

========  =====  ============  =======  ==========
Resistor  Kind   w × l (µm)    Squares  Value (kΩ)
========  =====  ============  =======  ==========
lpf R1    rppd   2 × 71.86     35.93    9.321
========  =====  ============  =======  ==========

The testbench places the varactor pair and the 55 fF estimate on ``vin``, so
``c2_pf`` includes them. The resistance and C2 are read from the admittance
at 100 MHz, C1 + C2 at 1 kHz, and the zero where the real part of the
admittance reaches half of its high-frequency value.

Results
-------

All figures come from the schematic (pre-layout). The detector, pump and
offset figures come from ``signoff sim signoff/alcove.toml BENCH --corner C``
(the crossings with ``--at``), after the cross-coupled output pairs were
added. The filter figures are from the earlier runner and were not rerun.

.. list-table:: Detector (pfd_tb)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Target
   * - reset_pulse_ps
     - 348
     - 490
     - 254
     - 250 to 500
   * - up_width_ps (+100 ps)
     - 447
     - 587
     - 354
     -
   * - dn_width_ps (-100 ps)
     - 442
     - 581
     - 350
     -
   * - net width at +10 ps / -10 ps
     - 10.4 / -10.5
     - 10.5 / -10.4
     - 10.4 / -10.5
     - no dead zone
   * - upb ahead of up, leading / trailing edge (ps)
     - 9.3 / 6.3
     - 11.6 / 10.3
     - 6.0 / 5.6
     -
   * - en to ref edge, answered (ps)
     - 211, 361, 661, 1061, 2141
     - 372, 672, 1072, 2152
     - 202, 352, 652, 1052, 2132
     -
   * - en to ref edge, missed (ps)
     - none
     - 222
     - none
     -

.. list-table:: Static phase error with ref and fb aligned (offset_tb)
   :header-rows: 1

   * - Point
     - vout 0.3 V
     - vout vdd/2
     - vout vdd - 0.3 V
     - Run
   * - first detector, first amplifiers, tt
     - -9.4
     - -12.8
     - +2.0
     - 2 ps steps, 6 periods
   * - first detector, first amplifiers, ss
     - -12.7
     - -11.2
     - +13.1
     -
   * - first detector, first amplifiers, ff
     - -11.0
     - -13.9
     - -6.2
     -
   * - first amplifiers, tt
     - -0.4
     - -4.5
     - +5.3
     -
   * - first amplifiers, ss
     - -5.7
     - -0.3
     - +21.2
     -
   * - first amplifiers, ff
     - -1.0
     - -5.7
     - -5.2
     -
   * - first amplifiers, ss at -40 °C
     - +0.3
     - -2.0
     - +8.7
     -
   * - first amplifiers, ff at 125 °C and 1.14 V
     - -8.4
     - -2.2
     - +7.0
     -
   * - folded-cascode amplifiers, tt
     - +2.9
     - -4.0
     - -0.1
     -
   * - folded-cascode amplifiers, ss
     - -2.8
     - -0.4
     - +9.0
     -
   * - folded-cascode amplifiers, ff
     - +4.6
     - -5.1
     - -8.0
     -
   * - folded-cascode amplifiers, ss at -40 °C
     - +2.0
     - +1.2
     - +7.0
     -
   * - folded-cascode amplifiers, ff at 125 °C and 1.14 V
     - +0.5
     - -1.4
     - -1.2
     -
   * - tt
     - +0.8
     - -0.3
     - +1.6
     - ``--corner tt``
   * - ss
     - -1.0
     - -0.5
     - +2.3
     - ``--corner ss``
   * - ff
     - +1.3
     - -1.5
     - -1.5
     - ``--corner ff``
   * - ss at -40 °C
     - +1.1
     - +2.5
     - +4.6
     - ``--corner ss --at temp=-40``
   * - ff at 125 °C and 1.14 V
     - -1.0
     - -2.2
     - -3.6
     - ``--corner ff --at temp=125 --at vdd=1.14``

The figures are in ps, ``static_error_ps = -I_net / 250 µA × 4.1667 ns``,
where I_net is the net current into vout averaged over four whole reference
periods and positive when it raises vtune. A positive net current makes the
loop settle with the feedback edge ahead of the reference edge, which the
lock bench reports as a negative phase error, so the sign here follows the
lock bench. The deck also prints ``static_error_abs_ps``, the largest
magnitude of the three, which the ``pump_static_error`` row holds under 5 ps
at every corner. The last rows are the pump with its own switch drivers.
The earlier rows are kept for the notes below.

.. list-table:: Pump at gain 01, bias from the bias block (cp_tb)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Target
   * - icp_up_ua / icp_dn_ua at 0.3 V
     - 240.1 / 239.9
     - 206.2 / 206.0
     - 257.7 / 257.5
     -
   * - icp_up_ua / icp_dn_ua at 0.6 V
     - 263.2 / 263.1
     - 222.5 / 222.4
     - 290.2 / 290.1
     - 250
   * - icp_up_ua / icp_dn_ua at vdd - 0.3 V
     - 267.8 / 267.5
     - 225.8 / 225.3
     - 297.6 / 297.4
     -
   * - mismatch_max_pct (0.3 V to vdd - 0.3 V)
     - 0.10
     - 0.22
     - 0.10
     - under 2
   * - preset_settle_ns
     - 836
     - 1206
     - 570
     -
   * - preset_cap_settle_ns
     - 1226
     - 1652
     - 904
     -

Icp follows the bias block, a Vgs/R reference. It is 263 µA at 0.6 V at tt
(256 µA with the ideal 20 µA source), 222 µA at ss and 290 µA at ff, which
is -11% and +16% against 250 µA. At ss, 0.9 V lies above vdd - 0.3 V
(0.84 V) and the mismatch there is +0.56%. The settling figures are taken
from preset to within 10 mV of ``vmid``, at the pump output and at C1, with
the filter, 20 fF of wire and 0.38 pF on the output. They follow the filter
time constant R1·C1 (0.22 µs at tt). With the first amplifiers the largest
mismatch was 0.36%, 1.01% and 0.72% at tt, ss and ff.

.. list-table:: Filter (lpf_tb)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Target
   * - r_kohm
     - 9.30
     - 10.43
     - 8.30
     - 9.3
   * - c1_pf
     - 24.01
     - 26.42
     - 21.61
     - 24
   * - c2_pf
     - 1.21
     - 1.27
     - 1.19
     - 1.2
   * - zero_khz
     - 713
     - 578
     - 888
     -
   * - pole_mhz
     - 14.85
     - 12.59
     - 17.06
     -

Design notes
------------

Reset pulse too long at ss
   The first detector had a NAND gate and an AND gate (for ``en``) in the
   reset path and took the outputs from Q, and gave 403 ps at tt (pfd_tb,
   tt). With one kit AOI gate in place of the two, the pulse was 406 ps at
   tt and 572 ps at ss, and 520 ps at ss with the stronger ``a21oi_2``
   (pfd_tb, ss). The load of the output inverters on Q slowed the reset
   loop. The outputs are now taken from Q_N, and a transistor AOI gate with
   a 0.8 µm stack sets the pulse.

Up and upb skew
   With ``up`` and ``upb`` taken through one inverter each from Q_N and Q,
   ``upb`` lagged ``up`` by 32 ps at tt and 37 ps at ss (pfd_tb), which
   briefly turns off both up switches. Q_N leads Q by one internal stage. A
   pass gate stands in for the missing stage, which brought the rising edges
   within 1 ps, but left the falling edges 22 ps apart (see the static phase
   error below). With the cross-coupled pair, ``upb`` leads ``up`` by 6 to
   12 ps on both edges and the widths match within 3 ps.

Pump mismatch from finger widths
   The first pump had a mismatch of -3.3% at 0.9 V (cp_tb, tt). The output
   units and the replica used different finger widths, so their threshold
   voltages differed through the narrow-width effect. Every replica device
   now has the finger width of its output device, and the mismatch is
   0.32% at tt.

Filter resistance read at 1 GHz
   The first lpf_tb read the resistance from the admittance at 1 GHz and
   gave 7.57 kΩ at tt. The loss of the varactor gates adds to the real part
   there. The bench now reads it at 100 MHz, where the varactor loss is
   negligible.

Bench windows at ff
   pfd_tb first measured edges after 20 ns. At ff the outputs switch before
   20 ns, so the measurements took edges of the next cycle and gave negative
   widths. The window now starts at 19.5 ns.

Preset check at ss
   cp_tb first compared vtune with a fixed 0.59 V, which ``vmid`` (0.57 V)
   never reaches at ss, and the failed measurement was not counted. The
   target is now ``vmid`` - 10 mV, and every measurement starts from a
   negative sentinel that is checked after the run.

Static phase error from the output drivers
   With ``ref`` and ``fb`` aligned, offset_tb at tt gave +0.77 µA into vout
   at vdd/2 (-12.8 ps), and -11.2 and -13.9 ps at ss and ff. In a copy of the
   deck at tt, ``up`` was 353 ps wide and ``upb`` 332 ps, so the up steering
   pair spent 21 ps of every pulse with both switches off. A cross-coupled
   ``inv_2`` pair on each output pair brought the widths within 3 ps and the
   error at vdd/2 to -4.5 ps at tt. An ``inv_1`` pair left +0.40 µA. Half-size
   dummy switches on vout and on the dummy node, driven by the opposite phase,
   moved the net current by only -0.06 µA in the same copy, so they were not
   kept.

Dummy and replica amplifier offset
   The first amplifiers were two five-transistor amplifiers in parallel,
   one with an NMOS and one with a PMOS input pair, sharing one output. In
   copies of offset_tb the dummy node sat 8.6 mV above vout at 0.3 V and
   8.9 mV below it at 0.9 V at tt, and 6.5 mV above and 12.7 mV below at
   ss. The switch transitions carry that step onto vout through the
   capacitance of ``pup`` and ``ndn``. In an operating-point copy of the
   cp_tb pump the replica node sat +2.5 to -11.1 mV from vout at ss, which
   left -1.0% of static mismatch at vdd - 0.3 V, where the up source has
   little output resistance. The error followed vout, as the finite gain of a
   single stage whose natural output level is fixed would make it. Longer devices (1 µm) reduced the dummy error only to 7.5 mV at
   tt, and four times the tail current made it larger. Both amplifiers are
   now folded cascodes with complementary pairs, which hold both nodes
   within 2.2 mV at tt, ss, ff and ss at -40 °C (same copy), bring the
   largest mismatch to 0.22% (cp_tb, ss) and the error at ss and
   vdd - 0.3 V from +21.2 to +9.0 ps (offset_tb, ss).

Two-stage dummy amplifier at high vout
   A first fix kept the complementary pairs with mirror loads and added an
   NMOS common-source stage with a Miller capacitor. In the operating-point
   copy it left the dummy node 100 mV below vout at 0.9 V at tt. The first
   stage output sat at the gate of the second stage (0.43 V) while the tail
   of the NMOS pair rose to 0.42 V, so the NMOS pair was in triode. The
   folded cascode keeps the pair drains near the supplies instead.

Cascode gate bias
   With a 0.5 µm by 4 µm NMOS diode for ``vcn`` and a 4 µm by 1 µm PMOS diode
   for ``vcp``, ``vcn`` was 0.76 V and ``vcp`` 0.22 V at tt, the fold sources
   were in triode and the amplifiers were up to 10.7 mV off (operating-point
   copy, tt and ss). A 1 µm by 1 µm NMOS diode and an 8 µm by 0.5 µm PMOS
   diode give 0.45 V and 0.76 V at tt, which puts the fold nodes of the
   dummy amplifier at 1.13 to 1.16 V and its mirror drains at 0.14 to
   0.19 V over the vout range (same copy, tt).

Copies of offset_tb at ss and ff
   Copies of offset_tb built from a tt run folder kept that run's trailing
   ``.param vdd=1.2``, so their ss and ff runs used a 1.2 V supply. Their
   figures were discarded. The corrected copies give the figures of
   offset_tb exactly at tt and ff.

Static phase error at the ends of the range
   With both amplifiers within 2.2 mV of vout and the static mismatch under
   0.22%, the error still changed with vout, and in opposite directions at
   ss (-2.8 to +9.0 ps) and ff (+4.6 to -8.0 ps) (offset_tb). The switch
   gates, driven straight from the detector, probably crossed the switching points
   of each pair at levels that move with ``pup`` and ``ndn``, and at ss the
   sources also have only about 0.2 V across them at their ends of the
   range. In corrected copies of offset_tb (I_net in µA at 0.3 V, vdd/2,
   vdd - 0.3 V), 48 µm up sources gave +0.26, +0.16, -0.35 at ss and -0.32,
   +0.25, +0.54 at ff, a 2 pF dummy capacitor gave -0.27, +0.30, +0.47 at
   ff, 10 µm down switches gave -0.26, +0.64, +0.87 at ff and 3 µm down
   switches gave +0.39, +0.23, -0.47 at ss, so none was kept. An ``inv_2``
   and ``inv_8`` driver in front of every switch made the error flat over
   vout at ff (-0.16, -0.19, -0.19), but left -0.20, -0.38, -0.57 at ss.
   That offset matches the detector's lead of the complements: the up pair
   overlapped its two switches at the start of a pulse and lost half the
   overlap, while the down pair opened both at the start and drew the
   whole gap from vout afterwards. Driving the down pair from the opposite
   phases (three inverters) gives both pairs the same order, and offset_tb
   now gives at most 2.3 ps at tt, ss and ff and 4.6 ps at ss and -40 °C.

Pump currents from long detector pulses
   A first cp_tb drove the current figures from the detector, which held
   ``up`` on for 4 ns and then ``dn`` for 4 ns. It gave a mismatch of -23% at
   0.3 V at tt, because the dummy amplifier can source or sink only about
   20 µA and the dummy node ran away during each one-sided pulse. The static
   figures are therefore taken with kit inverters holding the switches, and
   the detector drives the preset pump and offset_tb.

Offset bench run time
   The first offset_tb ran 50 ns in 2 ps steps and took 378 CPU seconds at
   tt. In a copy at vdd/2, 10 ps steps gave the same average within 2 nA in
   a fifth of the time, and after the first cycle the net current of
   single periods stayed within 0.06 µA of the mean. The deck now runs 27 ns in 10 ps steps and averages four
   periods.
