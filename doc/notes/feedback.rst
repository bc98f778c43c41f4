Feedback path and output buffers
================================

Design
------

The I output of the divide-by-two is divided again by ``cml_div2``, a pair of
source-coupled latches with rppd loads. The clock is AC-coupled into the latches
(``cml_clkin``), and the clock pairs have their sources on vss. Their gates are
biased from the block's own 20 uA bias diode through rhigh resistors, so the
clock pairs act as the tail current sources. This leaves about 0.4 V across the
clock pair where a mirrored tail left under 0.1 V. The divider current then
depends on the clock swing (see the results). A high ``rst`` pulls ``qp`` of
both latches low, which holds ``outp`` low and ``outn`` high. A second copy is
placed at the top as the matched load on Q.

``cml2cmos`` is a five-transistor amplifier (100 uA tail) whose output is
AC-coupled into an inverter held at its own threshold by a 65 kohm rhigh
feedback resistor, followed by one inverter. The AC coupling keeps the duty
cycle independent of the amplifier's output level.

``tspc_div2`` is a nine-transistor true single-phase-clock flip-flop with its
inverted output fed back, plus an output inverter that isolates the feedback
node from the next clock pin. While ``rstb`` is low, a PMOS holds the internal
node high and an NMOS foot opens the last stage's pull-down, so ``out`` is low.
After release the first rising input edge drives ``out`` high. ``fbdiv`` chains
three stages (1.92 GHz to 240 MHz) and ``refdiv`` two stages (240 MHz to
60 MHz).

``cml_buf`` has two CML stages. The input is AC-coupled and biased near 0.9 V
by a rhigh divider, so it takes any input common mode from 0.5 V to 0.9 V
(both ends simulated at tt with identical results). The first stage (1 mA,
380 ohm) drives the output stage (3.6 mA mirror ratio, 140 ohm loads).

Results
-------

All figures come from the schematics, one run of each deck in ``benches/`` per
corner with ``benches/run``.

.. list-table:: cml_buf_tb.sp (3.84 GHz, 0.5 V input swing, 162 fF load per output)
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
   * - swing_mv
     - 500
     - 478
     - 407
     - 490
   * - rise_ps / fall_ps
     - < 40
     - 47 / 46
     - 50 / 50
     - 43 / 43
   * - delay_ps
     -
     - 39
     - 44
     - 35
   * - current_ma
     - 4.75
     - 5.13
     - 4.67
     - 5.46

.. list-table:: cml_div2_tb.sp (3.84 GHz in, cml2cmos load, rst released at 3 ns)
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
   * - fout_mhz
     - 1920
     - 1919.9
     - 1920.0
     - 1919.9
   * - swing_mv
     -
     - 466
     - 411
     - 464
   * - current_ma
     - 1.2
     - 1.13
     - 0.99
     - 1.20
   * - outp - outn in reset (mV)
     - < 0
     - -1005 to -1040
     - -914 to -943
     - -1067 to -1109

At tt the divider draws 0.99 mA with a 0.4 V clock swing and 1.29 mA with
0.6 V (swing_mv 369 and 566).

.. list-table:: cml2cmos_tb.sp, fbdiv_tb.sp and refdiv_tb.sp
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
   * - cml2cmos duty_pct
     - 45 to 55
     - 50.6
     - 49.5
     - 50.6
   * - cml2cmos delay_ps
     -
     - 142
     - 187
     - 112
   * - cml2cmos current_ma
     -
     - 0.183
     - 0.172
     - 0.193
   * - fbdiv fout_mhz
     - 240
     - 240.0
     - 240.0
     - 240.0
   * - fbdiv delay_ps (input edge to output edge)
     -
     - 297
     - 419
     - 215
   * - fbdiv duty_pct
     -
     - 51.7
     - 52.5
     - 51.2
   * - fbdiv current_ma
     -
     - 0.071
     - 0.067
     - 0.076
   * - refdiv fclk_mhz
     - 60
     - 60.0
     - 60.0
     - 60.0
   * - refdiv current_ma
     -
     - 0.0085
     - 0.0082
     - 0.0089

At tt, cml2cmos, fbdiv and refdiv draw 0.263 mA together (0.183 + 0.071 +
0.0085) against 0.8 mA. The 20 uA into each ``ibias`` pin is not included.

Open issues
-----------

``cml_buf`` misses its edge target at every corner and its current budget at
tt and ff, and its swing is 407 mV at ss. The output time constant alone is
close to the limit: 140 ohm with about 184 fF (151.6 fF mixer MIM and
10.6 fF sense load from an AC run, 17 fF of output pair drain scaled from
25 fF measured on 48 um, 5 fF of wire) gives 25.8 ps, or 36 ps from 20 to
80% (1.39 RC). A sizing with 4 um x 1.6 um loads (about 120 ohm) and a
220 um output tail reached 43 ps at 6.39 mA (tt).
Faster edges within 4.75 mA need a smaller load or a different output stage.

Design notes
------------

cml_buf bench measurements
   The first run of ``cml_buf_tb.sp`` at tt produced no figures. ``.param``
   values are not visible inside ``.control``, and ``rise=14`` counted
   crossings from time zero beyond the simulated window. The deck now passes
   the period with ``.csparam`` and starts each search with ``td``.

cml_buf edges
   The first sizing (tails of 50 um and 180 um at 0.26 um, 2 um x 1 um loads)
   gave 52 and 59 ps edges at tt with tail nodes near 0.15 V, because the
   0.8 V input bias left no headroom and the AC coupling had not settled in
   5 ns. The input bias was raised to 0.9 V, the coupling resistors reduced to
   13 kohm and the run lengthened to 10.4 ns. Edges stay above 40 ps (see the
   open issues).

cml_div2 swing
   With 4 um data and cross-coupled pairs the divider ran at tt but swung
   only 244 mV, because the overdrive at 0.5 mA needs more than the available
   swing to switch the pair fully. The pairs were widened to 8 um.

cml_div2 at ss
   With a mirrored tail under each latch, ``cml_div2_tb.sp`` at ss gave
   7089 MHz with 54 mV swing. The tail node sat at 85 mV and the latches
   stalled near balance. A 64 um tail with the clock biased at 0.9 V failed
   at tt instead (3345 MHz, 2.15 mA). The tail was removed and the clock pairs
   biased from the bias diode, which divides correctly at all three corners.

Duty measurements
   ``cml2cmos_tb.sp`` at tt first failed every measurement because ``vdd`` in
   the control section named the supply node's vector. ``fbdiv_tb.sp`` and
   ``refdiv_tb.sp`` first reported 12.9% and -12.4% duty because the rise and
   fall searches both started at ``td``. The fall search now starts at the
   measured rise.
