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
dummy node. A complementary-input amplifier (MD*) holds the dummy node at
``vout``, so the current sources never see a step in drain voltage when a
pulse starts. A replica branch, one tenth of the output branch with the same
finger widths and always-on switches, is held at ``vout`` by a second
amplifier of the same type (MA*), which drives the gate of the up sources
(``vbp``). This sets the up current equal to the down current at every
``vout``.

The 20 µA ``ibias`` is sunk by MB1 and mirrored to 125 µA units. The base
unit is always on, ``gain0`` adds one unit and ``gain1`` adds two, so
Icp = 125 µA × (gain + 1). Every unit has a series switch in its source, and
MB1 and the replica have matching switches, to keep the current densities
equal. The pump draws about 0.39 mA at tt with gain code 01, including the
20 µA bias (operating point of the cp_tb deck at tt, one pump, up on).

``en`` low pulls ``vbn`` to vss and ``vbp`` to vdd, which turns off the units,
the amplifiers and their tails. ``preset`` high enables a 60 µA NMOS follower
of ``vmid`` and connects it to ``vout`` through a transmission gate. The
detector must be held off (its ``en`` low) during preset, because the
follower cannot overdrive a 250 µA pulse.

The dummy node has a 1 pF MIM capacitor. Its amplifier can source or sink
only about 20 µA, so long one-sided pulses during acquisition pull the
dummy node away from ``vout`` until the loop nears lock.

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
   * - before the change, tt
     - -9.4
     - -12.8
     - +2.0
     - 2 ps steps, 6 periods
   * - before the change, ss
     - -12.7
     - -11.2
     - +13.1
     -
   * - before the change, ff
     - -11.0
     - -13.9
     - -6.2
     -
   * - tt
     - -0.4
     - -4.5
     - +5.3
     -
   * - ss
     - -5.7
     - -0.3
     - +21.2
     -
   * - ff
     - -1.0
     - -5.7
     - -5.2
     -
   * - ss at -40 °C
     - +0.3
     - -2.0
     - +8.7
     - ``--corner ss --at temp=-40``
   * - ff at 125 °C and 1.14 V
     - -8.4
     - -2.2
     - +7.0
     - ``--corner ff --at temp=125 --at vdd=1.14``

The figures are in ps, ``static_error_ps = -I_net / 250 µA × 4.1667 ns``,
where I_net is the net current into vout averaged over four whole reference
periods and positive when it raises vtune. A positive net current makes the
loop settle with the feedback edge ahead of the reference edge, which the
lock bench reports as a negative phase error, so the sign here follows the
lock bench. The target is under 5 ps at every point. It is met at vdd/2 at
every corner and crossing except ff (-5.7 ps), and missed at the ends of the
vout range, worst at ss and vdd - 0.3 V (+21.2 ps, -1.27 µA).

.. list-table:: Pump at gain 01, bias from the bias block (cp_tb)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Target
   * - icp_up_ua / icp_dn_ua at 0.3 V
     - 240.6 / 239.9
     - 206.3 / 206.0
     - 259.3 / 257.5
     -
   * - icp_up_ua / icp_dn_ua at 0.6 V
     - 263.2 / 263.1
     - 222.4 / 222.4
     - 290.4 / 290.1
     - 250
   * - icp_up_ua / icp_dn_ua at vdd - 0.3 V
     - 266.5 / 267.5
     - 223.0 / 225.3
     - 297.0 / 297.4
     -
   * - mismatch_max_pct (0.3 V to vdd - 0.3 V)
     - 0.36
     - 1.01
     - 0.72
     - under 2
   * - preset_settle_ns
     - 836
     - 1206
     - 571
     -
   * - preset_cap_settle_ns
     - 1226
     - 1652
     - 905
     -

Icp follows the bias block, a Vgs/R reference. It is 263 µA at 0.6 V at tt
(256 µA with the ideal 20 µA source), 222 µA at ss and 290 µA at ff, which
is -11% and +16% against 250 µA. At ss, 0.9 V lies above vdd - 0.3 V
(0.84 V) and the mismatch there is -5.9%. The settling figures are taken
from preset to within 10 mV of ``vmid``, at the pump output and at C1, with
the filter, 20 fF of wire and 0.38 pF on the output. They follow the filter
time constant R1·C1 (0.22 µs at tt).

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

Static phase error over vout (open)
   The error still changes with vout, by 9.8 ps from 0.3 V to vdd - 0.3 V at
   tt and by 27 ps at ss, where it reaches +21.2 ps (-1.27 µA) at 0.84 V.
   In copies of offset_tb, the dummy node sat 8.6 mV above vout at 0.3 V and
   8.9 mV below it at 0.9 V at tt, and 6.5 mV above and 12.7 mV below at ss.
   The switch transitions carry that step onto vout through the capacitance
   of ``pup`` and ``ndn``. With the dummy node tied to vout by an ideal
   source in a diagnostic copy at ss, the net current was +0.20, +0.02 and
   -0.80 µA at the three points, against +0.34, +0.02 and -1.27 µA. The
   remaining -0.80 µA at the top comes from the up source near the end of its
   headroom, where the static mismatch is already -1.0% (cp_tb, ss). Longer
   devices (1 µm) in the dummy amplifier reduced its error only to 7.5 mV at
   tt, and four times its tail current made it larger. The same error is
   present at the operating point before the first pulse, and 1 µA forced
   into the dummy node in a diagnostic copy moved it by 3.5 to 4.3 mV, so
   part of it is the static up and down mismatch flowing through the
   amplifier's output resistance and the rest is its own systematic
   offset. The fix needs a
   dummy amplifier that holds vout within about 2 mV over the range, and
   more headroom for the up source at vdd - 0.3 V at ss. It is not done, so
   the static error row is not added to the sign-off.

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
