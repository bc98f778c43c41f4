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

All figures come from the schematics. The ``cml_buf``, ``cml_div2`` and
``cml2cmos`` figures come from one run of each deck per corner with
``signoff sim signoff/alcove.toml BENCH --corner C``. Each deck takes its
bias from the ``bias`` block, whose other outputs sink into diodes of the
size of their own blocks. The divider-like source is a pulse at the
divide-by-two's own I swing and common mode at each corner (541 mV at
854 mV, 360 mV at 787 mV, 529 mV at 1004 mV, from div2_tb), chosen by the
supply, behind R_on,23 of the divider's loads (266, 377 and 179 ohm). A
crossing at 1.14 V takes the ss values. Swings are single-ended
peak-to-peak, edges 20 to 80%.

.. list-table:: cml_buf_tb.sp (3.84 GHz, mixer MIM, 10 fF wire and sense load per output)
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ff, 125 °C, 1.14 V
   * - in_swing_mv (at the buffer input)
     -
     - 532
     - 351
     - 523
     - 348
   * - swing_mv
     - 500
     - 493
     - 299
     - 532
     - 285
   * - rise_ps / fall_ps
     - < 40
     - 47.6 / 47.0
     - 52.1 / 51.7
     - 43.8 / 43.2
     - 44.2 / 43.6
   * - delay_ps
     -
     - 40
     - 45
     - 36
     - 36
   * - current_ma
     - 4.75
     - 5.22
     - 4.26
     - 5.81
     - 4.90

.. list-table:: cml_div2_tb.sp (3.84 GHz in, I buffer on the same input, cml2cmos load, rst released at 3 ns)
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
   * - fout_mhz
     - 1920
     - 1919.9
     - 1920.2
     - 1919.9
   * - in_swing_mv
     -
     - 526
     - 346
     - 519
   * - swing_mv
     -
     - 479
     - 196
     - 488
   * - rise_ps / fall_ps
     -
     - 73.5 / 52.4
     - 69.4 / 55.1
     - 70.2 / 48.0
   * - current_ma
     - 1.2
     - 1.14
     - 0.74
     - 1.26
   * - outp - outn in reset (mV)
     - < 0
     - -1010 to -1041
     - -904 to -922
     - -1073 to -1111
   * - release_to_edge_ps
     -
     - 322
     - 328
     - 313

At ss the divider still divides, with 196 mV of swing, because its current
follows the clock swing, which is 360 mV there.

.. list-table:: cml2cmos_tb.sp (cml_div2-like source through 820 ohm, first TSPC stage as load), fbdiv_tb.sp and refdiv_tb.sp
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
   * - cml2cmos duty_pct
     - 45 to 55
     - 50.9
     - 50.5
     - 50.4
   * - cml2cmos delay_ps
     -
     - 153
     - 206
     - 118
   * - cml2cmos swing_mv
     -
     - 1266
     - 1237
     - 1325
   * - cml2cmos rise_ps / fall_ps
     -
     - 52.2 / 44.6
     - 81.0 / 71.5
     - 34.3 / 35.7
   * - cml2cmos current_ma
     -
     - 0.176
     - 0.153
     - 0.194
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

The fbdiv and refdiv rows are from the earlier runner and were not rerun.
At tt, cml2cmos, fbdiv and refdiv draw 0.256 mA together (0.176 + 0.071 +
0.0085) against 0.8 mA. The bias current into each ``ibias`` pin is not
included.

Open issues
-----------

``cml_buf`` misses its edge target at every corner and its current budget at
tt and ff. Driven at the divider's own swing, it gives 299 mV at ss and
285 mV at ff, 125 °C and 1.14 V. The output time constant alone is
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

CML decks with ideal stand-ins
   The first decks took 20 uA from an ideal source and drove each block
   from a 0.5 V pulse through 150 ohm, so their figures did not follow the
   bias block or the divider over corners. Each deck now takes its bias
   from the ``bias`` block and its input from a source at the divider's (or
   the CML divider's) own swing, and loads the block with its real next
   stage. The ss figures dropped most (cml_buf swing 407 to 299 mV,
   cml_div2 swing 411 to 196 mV).

cml2cmos edge search
   The first cml2cmos_tb with edge figures gave a fall time of -446 ps at ss,
   because the window opened between the two crossings of one edge. Each
   edge is now searched from the end of the edge before.
