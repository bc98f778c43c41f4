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

Each output pair is made from Q_N. The true output goes through two inverters
and the complement through a pass gate (M*1, M*2) and one inverter, so that
both edges of ``up`` and ``upb`` cross within 1 ps of each other.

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

All figures come from the schematic (pre-layout). Benches are run with
``benches/run``.

.. list-table:: Detector (pfd_tb)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Target
   * - reset_pulse_ps
     - 354
     - 497
     - 257
     - 250 to 500
   * - up_width_ps (+100 ps)
     - 453
     - 595
     - 357
     -
   * - dn_width_ps (-100 ps)
     - 448
     - 589
     - 353
     -
   * - net width at +10 ps / -10 ps
     - 10.4 / -10.5
     - 10.4 / -10.4
     - 10.4 / -10.4
     - no dead zone
   * - up to upb skew (ps)
     - -0.3
     - 0.7
     - 0.3
     -

.. list-table:: Pump at gain 01 (cp_tb)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Target
   * - icp_up_ua / icp_dn_ua at 0.3 V
     - 233.8 / 233.1
     - 227.3 / 227.1
     - 239.1 / 237.1
     -
   * - icp_up_ua / icp_dn_ua at 0.6 V
     - 256.1 / 256.0
     - 244.8 / 244.9
     - 268.9 / 268.6
     - 250
   * - icp_up_ua / icp_dn_ua at 0.9 V
     - 259.4 / 260.3
     - 229.5 / 248.5
     - 275.0 / 275.0
     -
   * - mismatch_max_pct (0.3 V to vdd - 0.3 V)
     - 0.32
     - 1.62
     - 0.84
     - under 2
   * - preset_settle_ns
     - 837
     - 1198
     - 580
     -
   * - preset_cap_settle_ns
     - 1225
     - 1649
     - 910
     -

At ss, 0.9 V lies above vdd - 0.3 V (0.84 V) and the mismatch there is
-7.9%. The settling figures are taken from preset to within 10 mV of
``vmid``, at the pump output and at C1, with the filter and 0.38 pF on the
output. They follow the filter time constant R1·C1 (0.22 µs at tt).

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
   pass gate now stands in for the missing stage, and the skew is under 1 ps.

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
