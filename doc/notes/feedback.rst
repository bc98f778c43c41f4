Feedback path and output buffers
================================

Design
------

The I output of the divide-by-two is divided again by ``cml_div2``, a master
and a slave source-coupled latch with rppd loads of 1 um by 7.2 um
(1.92 kohm). Each latch has its own tail (15 um by 0.26 um), a 15:1 mirror of the
20 uA diode in ``cml_clkin``, so the divider's current is set by the bias
block and does not follow the clock swing. The tail current and the loads
both follow the bias block's Vgs/R with rppd resistors of the same width, so
the swing I R depends on the bias block's Vgs and not on the sheet
resistance. Its lowest point is fast-hot-low, where that Vgs is lowest.

The clock is AC-coupled through 6 um by 6 um MIM capacitors (about 55 fF)
into clock pairs of 8 um, which load each output of the divide-by-two about as
much as the first feedback divider did, so that its balanced state still
escapes at ss (see the design notes). Their gates are biased through
13.3 kohm rhigh resistors from ``vckb``, which a replica holds at the Vgs of a
clock device at the pair's current density (M5, 1.05 um at 20 uA) plus the
drop across an 11.4 kohm rppd (R5), about 0.23 V at the 20.5 uA that the bias
block gives at tt. The tail node therefore sits near 0.23 V at the
clock's crossing, which keeps the tail saturated and leaves the rest of the
1.14 V to the clock and data pairs. The replica's 20 uA comes from a unity
NMOS and PMOS mirror of the diode. A high ``rst`` pulls ``qp`` of both
latches low, which holds ``outp`` low and ``outn`` high. A second copy is
placed at the top as the matched load on Q.

``cml2cmos`` is a five-transistor amplifier (100 uA tail, 4 um input pair,
4 um PMOS mirror) whose output is AC-coupled through 38 fF into an inverter
held at its own threshold by a 65 kohm rhigh feedback resistor. Three more
inverters bring the signal to the rails and drive the first TSPC stage. All
four inverters are 2 um PMOS over 1 um NMOS, so each stage's threshold is the
self-biased one. The AC coupling keeps the duty cycle independent of the
amplifier's output level. The wide mirror makes both edges of the amplifier's
output alike, which sets the duty at small inputs (see the design notes).

``tspc_div2`` is a nine-transistor true single-phase-clock flip-flop with its
inverted output fed back, plus an output inverter that isolates the feedback
node from the next clock pin. While ``rstb`` is low, a PMOS holds the internal
node high and an NMOS foot opens the last stage's pull-down, so ``out`` is low.
After release ``out`` goes high as soon as the input is high (at once if it
already is), and the stage then toggles on each rising input edge. ``fbdiv``
chains three stages (1.92 GHz to 240 MHz) and ``refdiv`` two stages (240 MHz to
60 MHz).

Only the TSPC stages of ``fbdiv`` are reset. The CML divider and ``cml2cmos``
run on, so a release loses no edge, but it meets the TSPC input at a random
phase. The release ripples through the three stages and gives one early edge
on ``fb``, which the band search does not count. The regular edges follow at
t_ref + L + k T_fb (k = 1, 2, ...), where t_ref is the reference edge that
releases and L the release latency. L falls by 1 ps for each ps that the
release comes later against the TSPC input, and it jumps up by one input
period (about 520 ps) where ``fb_rstb`` rises close to a falling edge of the
input. Close to that jump the first stage decides slowly, and the early edge
comes up to about 270 ps later than elsewhere on the same side of it
(slow-cold).

``cml_buf`` has two CML stages. Each input reaches the gate of its pair
through an 8 um by 8 um ``cap_cmim`` (about 100 fF) with a 13 kohm ``rhigh``
resistor across it. The capacitor carries the 3.84 GHz signal, at about 0.85
of the divider's swing, and the resistor carries the divider's DC, so the
pair's common mode is the divider's own, about 0.82 V at every corner. The
first stage (1 mA, 378 ohm) drives the output stage (3.6 mA mirror ratio,
141 ohm loads).

Each buffer carries the duty trim of its output. Four binary legs (M8 to
M11, 0.4 to 3.2 um, mirrors of the 1 um bias diode at 8 to 64 uA) are each
steered into ``midn`` by an NMOS switch when their bit is high and into
``midp`` by a PMOS switch when it is low, so one signal steers a leg and the
first-stage loads carry the same common-mode current at every code. The
steered difference spans ±120 uA, about ±45 mV across the first-stage loads,
and a higher code raises the duty of the output. The NMOS switch works as a
cascode on its leg (source near 0.6 V), and the PMOS switch conducts with its
source at the first stage's output, near 0.9 to 1 V, where an NMOS with its
gate at the supply would barely conduct. The trim sits here, outside the
divide-by-two's loop, because the same legs in the divider's loads moved the
other phase's duty more than their own at ss (design notes of the
divide-by-two, Duty legs inside the divider's loop). A code of one buffer
moves no other output, and it moves the I/Q error by at most about 1 degree
between the end codes at ff, which the last I/Q pass of the trim takes out.

The resistor values are computed from the geometry as in the bias notes
(section Resistor values), at the typical corner and 27 °C. The TSPC stages
contain no resistors.

=================  =====  ============  =======  ============  ==========================
Resistor           Kind   w × l (um)    Squares  Value (kohm)  Function
=================  =====  ============  =======  ============  ==========================
cml_latch R1, R2   rppd   1 × 7.2       7.2      1.920         loads
cml_clkin R5       rppd   1 × 44        44       11.37         clock bias replica
cml_clkin R3, R4   rhigh  0.5 × 4       8        13.27         clock gate bias
cml2cmos R1        rhigh  0.5 × 20      40       65.08         inverter feedback
cml_buf R1, R2     rhigh  0.5 × 4       8        13.27         DC path across the input capacitors
cml_buf R3, R4     rppd   1 × 1.2       1.2      0.378         first stage loads
cml_buf R5, R6     rppd   4 × 1.9       0.475    0.141         output stage loads
=================  =====  ============  =======  ============  ==========================

Results
-------

All figures come from the schematics. The ``cml_buf`` figures come from one
run of its deck per corner with ``signoff sim signoff/alcove.toml cml_buf_tb
--corner C`` on commit 29edf27, and those at the crossings from the commands of
``doc/crossings.rst``. Each deck takes its bias from the ``bias`` block, whose other
outputs sink into diodes of the size of their own blocks. The ``cml_buf``
source is a pulse at the divide-by-two's own I swing and common mode at each
corner (541 mV at 854 mV, 360 mV at 787 mV, 529 mV at 1004 mV, from an
earlier div2_tb), chosen by the supply, behind R_on,23 of the divider's loads
(266, 377 and 179 ohm). A crossing at 1.14 V takes the ss values. Swings are
single-ended peak-to-peak, edges 20 to 80%, and the tail voltages are averages.

.. list-table:: cml_buf_tb.sp (3.84 GHz, mixer MIM, 10 fF wire and sense load per output)
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss, -40 °C
     - ff, 125 °C, 1.14 V
   * - in_swing_mv (at the buffer input)
     -
     - 540
     - 359
     - 528
     - 359
     - 359
   * - swing_mv
     - 500
     - 472
     - 275
     - 529
     - 357
     - 279
   * - rise_ps / fall_ps
     - < 40
     - 49.8 / 48.8
     - 54.0 / 53.4
     - 46.0 / 44.7
     - 54.6 / 54.1
     - 47.6 / 47.0
   * - delay_ps
     -
     - 43
     - 49
     - 39
     - 49
     - 40
   * - current_ma
     - 4.75
     - 5.22
     - 4.24
     - 5.88
     - 4.37
     - 4.91
   * - tail1_mv / tail2_mv
     -
     - 190 / 248
     - 113 / 219
     - 317 / 305
     - 75 / 176
     - 184 / 298

With the divider's common mode on its gates the first tail sits at 75 mV at
slow-cold, where M2 is in triode. The pair still switches the whole current,
and the output swings 357 mV there. The duty legs' 120 uA through the
first-stage loads lowers their common mode by about 45 mV, which takes about
3% off the swing and adds about 1.5 ps to each edge against the buffer
without them.

``iq_duty`` runs the oscillator at the band nearest 7.68 GHz with vtune held on
it, the divide-by-two, both buffers into their mixer load, the feedback and
dummy dividers with ``cml2cmos``, and ``iqdet`` on the buffer outputs, clocked
by ``refdiv`` from the 240 MHz reference through 50 ohm. Each case sets one duty
code to an end with the other at 8 and selects that output's duty, and puts
``trim_iq`` at the end of the same side (0 with duty code 0, 63 with 15). The
duty and the I/Q error are averaged from 5 ns to the end of the 11.5 ns run,
and ``iqdet`` decides on the clk edge at 10.2 ns. Figures from ``signoff sim
signoff/alcove.toml iq_duty --corner tt,ss,ff`` on commit 4bf4769:

.. list-table:: iq_duty (mixer load, other duty code at 8)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, vtune (V)
     - 6, 0.577
     - 9, 0.624
     - 2, 0.604
   * - duty of I at ``trim_duty_i`` 0 / 15 (%)
     - 45.34 / 54.02
     - 43.65 / 56.06
     - 45.90 / 53.29
   * - duty of Q at ``trim_duty_q`` 0 / 15 (%)
     - 44.84 / 53.70
     - 42.69 / 55.49
     - 45.70 / 53.11
   * - the other output's duty over the same codes (%)
     - 49.95 to 50.05
     - 50.10 to 50.19
     - 50.01 to 50.06
   * - the divider's own duty (%)
     - 49.97 to 50.03
     - 49.99 to 50.04
     - 49.98 to 50.00
   * - ``iqdet`` decision at code 0 / 15, I and Q
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - ``duty_reach_pct`` (row ``iq_duty_reach``, at least 1.5)
     - 3.70
     - 5.49
     - 3.11
   * - I/Q error at ``trim_iq`` 0 / 63, mean of the I and Q cases (degrees)
     - +5.33 / -5.27
     - +6.16 / -6.08
     - +7.03 / -6.95
   * - ``iq_reach_deg`` (row ``iq_trim_reach``, at least 4.5)
     - 5.27
     - 6.08
     - 6.95
   * - CPU (s)
     - 575
     - 530
     - 571

A duty code moves its own output alone, and the divider's duty stays at 50%.
An end duty code moves the I/Q error by up to about 1.2 degrees (at ff,
-5.71 degrees with ``trim_duty_i`` at 15 against -8.18 with ``trim_duty_q``
at 15), with opposite signs for I and Q, which the last I/Q pass of the trim
takes out.

``iq_trim`` closes passes 2 to 4 of ``ctrl``'s trim (``trim_duty_i``,
``trim_duty_q``, then ``trim_iq``, each a binary search from its centre, with
``trim_iq`` at 32 until its pass) around the chain of ``iq_duty`` without
``iqdet`` and ``refdiv``. Each decision is taken from one run of the chain at
the trial codes as an ideal detector would take it (a duty bit kept while
that duty is below 50%, a ``trim_iq`` bit while the I/Q error is positive),
and ``ctrl``'s end checks set ``trim_end``. Duty and I/Q error are averaged
over whole periods from 6 to 9 ns, within about 0.25% and 0.03 degrees of
their values over the last 4 ns of a 30 ns run (ss, a scratch run of the chain
of commit 5471eb6). An ideal detector has no offset, so one search stands
for the mean of both swap states. CI runs it at ss with two mismatch samples
(rows ``iq_trim_error``, ``iq_trim_duty`` and ``iq_trim_ends``). The table
gives ``signoff sim signoff/alcove.toml iq_trim --corner tt,ss,ff --samples 4``
on commit 4bf4769:

.. list-table:: iq_trim (mixer load, fixed mismatch samples)
   :header-rows: 1

   * - Corner, sample
     - I/Q error before (degrees)
     - duty of I / Q before (%)
     - codes found (duty I, duty Q, I/Q)
     - I/Q error after (degrees)
     - duty of I / Q after (%)
     - ``trim_end``
   * - tt, 1
     - +0.13
     - 49.77 / 50.56
     - 8, 7, 22
     - +0.048
     - 49.64 / 49.11
     - 0
   * - tt, 2
     - +0.70
     - 50.85 / 50.56
     - 7, 7, 38
     - +0.019
     - 49.90 / 49.41
     - 0
   * - tt, 3
     - +1.03
     - 51.35 / 50.88
     - 6, 6, 52
     - +0.049
     - 50.40 / 50.15
     - 0
   * - tt, 4
     - +0.88
     - 50.24 / 49.25
     - 7, 9, 40
     - +0.161
     - 49.31 / 49.57
     - 0
   * - ss, 1
     - -0.04
     - 49.51 / 51.29
     - 9, 7, 23
     - +0.138
     - 49.73 / 49.36
     - 0
   * - ss, 2
     - +0.67
     - 51.07 / 50.83
     - 7, 7, 35
     - +0.281
     - 49.85 / 49.27
     - 0
   * - ss, 3
     - +1.37
     - 51.50 / 51.02
     - 6, 6, 48
     - +0.021
     - 49.56 / 49.16
     - 0
   * - ss, 4
     - +0.58
     - 50.29 / 48.89
     - 7, 9, 39
     - +0.419
     - 49.14 / 49.36
     - 0
   * - ff, 1
     - +1.09
     - 49.76 / 50.41
     - 8, 7, 32
     - +0.311
     - 49.76 / 49.02
     - 0
   * - ff, 2
     - +1.41
     - 50.74 / 50.53
     - 7, 7, 40
     - +0.189
     - 49.78 / 49.35
     - 0
   * - ff, 3
     - +0.82
     - 51.56 / 50.14
     - 5, 7, 34
     - +0.012
     - 50.01 / 49.64
     - 0
   * - ff, 4
     - +2.03
     - 50.19 / 49.42
     - 7, 9, 41
     - +0.207
     - 49.28 / 49.70
     - 0

Every sample ends within 0.42 degrees and with both duties between 49.02
and 50.40%, without ``trim_end``. On commit 29edf27, whose load legs' pass
gates were twice as wide, eight samples at ss and ff and four at tt ended
within 0.41 degrees and 48.18 to 50.10%. The duty error left after a pass is
set by the largest step of the buffer's duty trim, up to 2.3% at the step
from code 7 to 8 with mismatch in that run (ss, sample 7, against 0.84% a
code on average), because the four legs are minimum-length mirrors. One
sample takes 667 to 822 CPU seconds, twelve runs of the chain, with other
runs on the machine.

``cml_div2_tb`` drives the divider with a sine at 3.84 GHz behind R_on,23
of the divide-by-two's loads (266, 377 and 179 ohm at 1.2, 1.14 and 1.26 V),
with the I buffer and its mixer load on the same nodes. Its amplitude is the
I swing of div2_tb at tt and ff (541 and 529 mV) and 375 mV at 1.14 V,
a little under the 395 mV from 688 to 1083 mV that the ``lock`` bench's fit
run prints for I at ss (``chain_i_low_mv``, ``chain_i_high_mv``, CI run 3 of
the README). The load is ``cml2cmos`` followed by the first TSPC stage, and
``rst`` is released at 2 ns through 1 kohm. Swing, current and the
``cml2cmos`` figures are taken from 6 ns after the release to the end of the
11 ns run. ``in_swing_mv`` is the swing that reaches ``ckp``, and
``duty_pct`` is the duty of the ``cml2cmos`` output over two periods.

Corners are run with ``signoff sim signoff/alcove.toml cml_div2_tb --corner
tt --at temp=27`` (``ss --at temp=125``, ``ff --at temp=-40``), slow-cold with
``--corner ss --at temp=-40``, fast-hot-low with ``--corner ff --at temp=125
--at vdd=1.14``, and the passives crossings with ``signoff sim
crossings/passives.toml cml_div2_tb --corner ss_bcs`` (``ff_wcs``).

=========================== ====== ====== ====== ========= ============= ====== ======
``cml_div2_tb``             tt     ss     ff     ss, -40 C ff, 125 C,    ss,    ff,
                                                           1.14 V        bcs    wcs
=========================== ====== ====== ====== ========= ============= ====== ======
fout_mhz                    1920   1920   1920   1920      1920          1920   1920
in_swing_mv                 514    342    513    345       337           337    516
swing_mv (min 300)          480    357    506    415       329           352    476
current_ma (budget 1.2)     0.686  0.555  0.746  0.614     0.598         0.626  0.598
outp - outn in reset (mV)   -1111  -1042  -1171  -1060     -1033         -1025  -1183
release_to_edge_ps          298    314    287    304       297           293    309
div_duty_pct                50.1   50.3   50.0   50.4      50.1          50.1   50.1
duty_pct (45 to 55)         51.8   51.8   51.1   54.2      50.2          50.6   54.1
cmos_low_mv, cmos_high_mv   -60,   -55,   -61,   -71,      -45,          -57,   -58,
                            1278   1213   1341   1232      1199          1216   1336
tspc_mhz                    955    956    958    954       959           959    952
=========================== ====== ====== ====== ========= ============= ====== ======

The reset rows give the largest ``outp - outn`` in the last nanosecond before
the release (the smallest is 17 to 36 mV further negative). The current
includes the replica's and the mirror's 40 uA and excludes the 20 uA into
``ibias``. Each run takes about 20 CPU seconds, and at tt, ss, ff and
slow-cold the command also makes a second run at 1.14 V for the fast-hot-low
row.

``cml2cmos_tb`` drives ``cml2cmos`` with a sine at 1.92 GHz through 2 kohm
like the divider's loads, with its high level at vdd, at the smallest divider
swing of each supply from the table above (520 mV at 1.2 V, 350 mV at 1.14 V,
506 mV at 1.26 V), and loads it with the first TSPC stage. It then steps the
swing down (300, 250, 225, 200, 175, 150 and 100 mV, 8 ns each) and prints as
``sens_mv`` the smallest step down to which every step gave a rail-to-rail
output (within 10% of each rail) with 45 to 55% duty. The commands are those
of ``cml_div2_tb`` with the deck's name.

=========================== ====== ====== ====== ========= ============= ====== ======
``cml2cmos_tb``             tt     ss     ff     ss, -40 C ff, 125 C,    ss,    ff,
                                                           1.14 V        bcs    wcs
=========================== ====== ====== ====== ========= ============= ====== ======
duty_pct (45 to 55)         50.4   50.2   50.1   50.5      49.6          49.9   50.1
delay_ps                    212    287    168    286       195           269    186
swing_mv                    1337   1266   1402   1301      1244          1271   1395
rise_ps / fall_ps           39.9 / 62.0 / 27.5 / 56.8 /    34.9 / 39.3   58.7 / 29.0 /
                            38.8   52.5   28.7   47.9                    49.3   30.3
current_ma                  0.227  0.205  0.248  0.207     0.230         0.219  0.223
sens_mv                     100    100    100    150       100           100    100
CPU (s)                     78.6   75.8   66.9   71.7      68.7          72.8   65.8
=========================== ====== ====== ====== ========= ============= ====== ======

At slow-cold the 100 mV step gave no rail-to-rail output (0.68 V low), and
the 150 mV step 53.8% duty. At every other point 100 mV was the smallest step
tried and passed. The divider's smallest swing (354 mV at fast-hot-low, 444 mV
at slow-cold) is 2.9 times ``sens_mv`` or more, and the 300 mV minimum of the
swing rows is 2 times the worst ``sens_mv``.

.. list-table:: fbdiv_tb.sp and refdiv_tb.sp
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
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
At tt, cml2cmos, fbdiv and refdiv draw 0.307 mA together (0.227 + 0.071 +
0.0085) against 0.8 mA. The bias current into each ``ibias`` pin is not
included.

``fbdiv_release_tb`` measures the release in the feedback chain as it is
placed in ``alcove``. The CML divider, never reset, is driven as in
``cml_div2_tb`` with the I buffer and its mixer load on the same nodes, and
``cml2cmos`` drives ``fbdiv``. ``fb`` carries the clock pin of the
detector's kit flip-flop, held in reset as during band search, a kit buffer
that stands in for the band counter's clock input (an estimate) and 10 fF
of wire. ``fb_rstb`` comes from a kit flip-flop clocked by ``ref`` through a
kit inverter, and an asynchronous clear before each release holds the TSPC
stages for about 1.9 ns. The reference runs 16.3 ps slow, so the 16 releases,
two reference cycles apart, walk across one period of the TSPC input in
steps of 32.6 ps. The true extremes of L can therefore lie up to 33 ps
outside the printed ones. The first release lasts three cycles and gives the
first regular period.

Times are taken from the releasing ``ref`` edge at the flip-flop's clock pin
(vdd/2), and L is the first regular edge less one ``fb`` period (4166.7 ps)
after it. The ``rstb_latency`` figures take the same edge from ``fb_rstb``
instead, and ``release_delay_min_ps`` is the deck's own delay from ``ref`` to
``fb_rstb`` (at most 3 ps more over the releases). Every corner was run once
with ``signoff sim signoff/alcove.toml fbdiv_release_tb --corner C`` on the
deck of commit c84ee06, the crossings with ``--corner ss --at temp=-40`` and
``--corner ff --at temp=125 --at vdd=1.14``. All figures come from the
schematics.

=========================== ====== ====== ====== ========= =============
``fbdiv_release_tb`` (ps)   tt     ss     ff     ss, -40 C ff, 125 C,
                                                           1.14 V
=========================== ====== ====== ====== ========= =============
early_edge_min_ps           587    828    422    813       526
early_edge_max_ps           864    1111   686    1101      797
latency_min_ps              394    647    202    663       336
latency_max_ps              881    1135   692    1674      810
rstb_latency_min_ps         146    301    27     316       123
rstb_latency_max_ps         634    789    518    1326      597
release_delay_min_ps        246    345    174    347       212
first_period_ps             4166.6 4166.9 4166.5 4168.1    4167.1
early_edge_missing          0      0      0      0         0
CPU (s)                     28.9   43.3   43.1   37.9      43.8
=========================== ====== ====== ====== ========= =============

The early edge came at every release. The slow-cold maximum of 1674 ps comes
from a single release close to the jump of L, where the first stage resolved
late and the regular edges came one input period after the rest of the upper
branch (about 1150 ps). Two finer walks at slow-cold around the jump (2.5 ps
and 0.125 ps steps, 32 releases, on copies of the deck outside the project)
found the jump but not this case again, so its window is well under 1 ps
wide. The tt figures were repeated exactly by a second run.

Open issues
-----------

With 8 um clock pairs and 55 fF coupling capacitors, ``cml_div2`` loads the
divide-by-two about as the first feedback divider did, and the divider's
rows hold at every corner and both crossings in CI run 3 of the README
(``div2_range_tb`` 0.90% at slow-cold and 0.14% at fast-hot-low at 8.9 GHz,
``div2_kick_tb`` 2.65 ns and ``wakeup_tb`` 51.9 ns at ss). Slow-cold at
8.9 GHz holds the least margin.

The ``cml2cmos`` duty 6 ns after the release is 54.2% at slow-cold and 54.1%
with ff transistors and wcs passives, close to the 55% limit, because the AC
coupling is still recovering from the reset.

``cml_buf`` misses its edge target at every corner and its current budget at
tt and ff. Driven at the divider's own swing, it gives 286 mV at ss and
at ff, 125 °C and 1.14 V. The output time constant alone is
close to the limit: 140 ohm with about 184 fF (151.6 fF mixer MIM and
10.6 fF sense load from an AC run, 17 fF of output pair drain scaled from
25 fF measured on 48 um, 5 fF of wire) gives 25.8 ps, or 36 ps from 20 to
80% (1.39 RC). A sizing with 4 um x 1.6 um loads (about 120 ohm) and a
220 um output tail reached 43 ps at 6.39 mA (tt).
Faster edges within 4.75 mA need a smaller load or a different output stage.

The rows ``feedback_release_latency_tt``, ``_ss`` and ``_ff`` bound the
largest L at 1401, 1642 and 1102 ps, from the band search's capture on the
rising edge of ``ref`` after 384 cycles (``doc/ctrl.rst``). The single
slow-cold release of 1674 ps lies above the ss bound. No row catches it,
because it needs a release within well under 1 ps of the jump and the
crossings are not judged in CI.

``blocks/alcove.spice`` still connects ``fb_rst`` to the reset of both CML
dividers. The figures above assume that ``fb_rst`` stays low.

Design notes
------------

Release latency against a falling-edge capture
   The band search first captured its count on the falling edge of ``ref``
   after 128 cycles, which compensates 2083 ps and needs L between 1283 and
   2883 ps. ``fbdiv_release_tb`` gave 202 to 1135 ps at the three corners
   (table above), so a decision would have erred by up to 0.35% at ff, 0.71
   of a band step. The 1.3 to 1.7 ns in the design review's finding C1 came
   from the ``lock`` bench, which resets the CML divider together with the
   TSPC stages, so that the divider's restart and the recovery of
   ``cml2cmos`` were part of it. The search now captures on the rising edge
   after 384 cycles.

Release bench with the counter's buffer reversed
   The first run of ``fbdiv_release_tb`` at ss reported no early edge at any
   release and a first period of 8333 ps. The kit buffer that stands in for
   the band counter had its output on ``fb`` and its input open, and at ss
   it held ``fb`` at 0.68 V through the reset. The buffer now takes ``fb`` on
   its input, and the figures above come from the corrected deck.

Duty trim against the detector
   With each input AC-coupled to a 0.9 V bias divider, the duty at the mixer
   load moved against the duty code, from 50.65% at ``trim_duty_i`` 0 to
   49.44% at 15 at tt while the divider's own duty went from 47.5 to 52.4%
   (``iq_duty`` at tt, ss and ff on commit 893d2de). The coupling removed the
   differential mean that carries the divider's duty and left a residue of
   the opposite sign, so ``iqdet`` decided the wrong way at both ends and
   every full calibration of the logic bench ended with ``trim_end``. The
   bias divider was removed and a resistor across each capacitor now carries
   the divider's DC. Direct coupling of the pair (8 um) reached 3.3 and 1.8%
   from 50% at tt and ff against 4.0 and 2.2% now, and loaded the divider
   with 1.7 fF more at ss (``div2_gm_tb``, scratch configurations). With
   either input ``div2_range`` at ss reads 0% where it read 5%: the
   divide-by-two divides at 9.345 GHz with all codes at 0, but the
   alternating period that the end duty codes excite at start-up is still
   above 1% at 3 ns. The AC-coupled buffer passed by where its start fell,
   because the same check on it failed at 8.9, 9.05 and 9.2 GHz in longer
   copies of the deck (pending ``div2_range_margin``).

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

cml_div2 in the lock bench's chain at ss
   A 14 ns rerun of the lock bench's fit deck at ss with the feedback nodes
   saved, made outside the bench, showed I dividing with a near-sinusoidal
   swing, but ``cml_div2`` swinging far too little for ``cml2cmos`` to
   switch, so no feedback edge followed the TSPC release. The fit run now
   saves these nodes and prints their levels. In CI run 3 of the README the
   divider's output at ss spans 678 to 1041 mV and ``cml2cmos``'s -54 to
   1213 mV. Without a tail the clock pairs set the current, which
   followed the clock swing (0.74 mA at ss against 1.14 mA at tt in
   ``cml_div2_tb``, 196 mV of swing from a 360 mV square with 30 ps edges).
   The crossings showed no division with ss transistors and bcs passives and
   at fast-hot-low. Each latch now has a mirrored tail, the clock pairs are
   biased from a replica, and the deck drives the divider with a sine.

Balanced divide-by-two at ss with 16 um clock pairs
   With 16 um clock pairs and 9 um by 9 um capacitors (about 120 fF) the
   divide-by-two no longer left its balanced state at ss: ``div2_kick_tb``
   (``signoff sim signoff/alcove.toml div2_kick_tb --corner ss``) gave no
   escape at the centre code, and ``wakeup_tb`` at ss never divided, where
   both had passed with the first feedback divider. Each I and Q output
   carried about 33 fF through the coupling capacitor and the two clock
   gates, against about 16 fF before, and the regeneration of the
   divide-by-two's latches at ss has too little margin for that. The same
   load also gave 1.08% at 8.9 GHz in ``div2_range_tb`` at slow-cold. The
   clock pairs were cut to 8 um, the capacitors to 6 um by 6 um and the
   replica to 1.05 um, so that the clock bias keeps its density. The kick
   then escaped in 1.35, 2.65 and 1.09 ns at tt, ss and ff, ``wakeup_tb`` at
   ss divided after 51.9 ns, ``div2_range_tb`` gave 0.90% at slow-cold and
   0.14% at fast-hot-low, and the divider's own swing stayed at least
   329 mV at every corner and crossing (table above). The earlier failure of
   8 um pairs (the next note) came with a 25:1 tail and no replica, which
   left the tail node at 0.18 V.

First tail, 8 um clock pairs
   With a 25:1 tail per latch, 8 um clock pairs and 6 um by 6 um coupling
   capacitors, ``cml_div2_tb`` at ss gave 25 mV of swing at 0.88 mA and no
   division. Only 263 mV of the 336 mV at ``ckp`` reached the clock gates,
   and the 8 um pairs, in triode with the tail node at 0.18 V, needed more to
   steer the tail. With 24 um pairs and 12 um by 12 um capacitors the
   divider swung 266 mV at ss with 820 ohm loads, 395 mV with 1.1 kohm, and
   drew 1.236 mA at ff against 1.2 mA. A 22:1 tail with 1.24 kohm loads then
   gave 354 to 552 mV at every corner and crossing within 1.12 mA.

Load on the divide-by-two
   The 24 um version failed ``div2_range_tb`` at fast-hot-low (``signoff sim
   signoff/alcove.toml div2_range_tb --corner ff --at temp=125 --at
   vdd=1.14``): I did not divide at 8.9 GHz (50% period error, 61 mV of
   swing), where the earlier divider with 8 um pairs and 55 fF gave 0.18% and
   416 mV in the same run. About 215 fF in series with 24 um of gate loads
   each I and Q output with some 30 fF, against about 10 fF before, and at
   ss only 294 mV of the 375 mV source reached ``ckp`` (336 mV before). The
   clock pairs were cut to 16 um and the capacitors to 9 um by 9 um, with
   15:1 tails and 2 kohm loads for the same swing at half the current. A
   12 um version (7 um capacitors, 11:1 tails, 3.1 kohm) gave 350 mV at
   fast-hot-low but 1.66% at 8.9 GHz in the same ``div2_range_tb`` run, and
   was not kept.

cml2cmos sensitivity
   A sweep added to ``cml2cmos_tb`` showed the earlier cml2cmos (2 um
   mirror, 1 um by 0.5 um self-biased inverter, one output inverter) rail to
   rail only from 300 mV at ss and at slow-cold. At 250 mV its output
   reached 1.02 V at ss, and its duty was 55.8% at slow-cold. The self-biased
   inverter gained only about 1.25 at 1.92 GHz at ss. Doubling the amplifier
   (10 um tail, 8 um pair, 4 um mirror) did not help (1.12 V high at 300 mV
   at ss), because its capacitance grew with its current. A pseudo-differential
   chain of self-biased inverters without the amplifier gave 56.7% duty at
   300 mV at ss and no output at slow-cold, where an inverter at mid-rail has
   almost no overdrive. A 2 um by 1 um self-biased inverter with three
   2 um by 1 um inverters after it reached 100 mV at ss and 225 mV at
   slow-cold, limited by duty. A 160 uA tail made slow-cold worse (300 mV),
   and a 4 um mirror, which makes both edges of the amplifier's output
   alike, brought slow-cold to 150 mV.

Duty after the reset's release
   With the earlier cml2cmos, the duty at slow-cold measured 4 ns after the
   divider's release was 59.6%, and 53.5% 6 ns after. During the reset the
   divider's output stands still and the feedback resistor centres the
   inverter on one level, so the AC coupling must recover after the release.
   With the 24 um divider and the present cml2cmos, a 16 ns run of the deck
   at slow-cold gave 54.6% 6 ns after the release and 51.6% 11 ns after,
   while the divider's own output stayed at 50.1%. The deck measures from
   6 ns after the release. The TSPC stages count rising edges only, so this
   does not change the division.

ngspice comparison operators
   The first sensitivity sweep judged every step as passing. In the control
   language ``>`` redirects output, so ``let ok = a > b`` wrote a file and
   set ``ok`` to ``a``. The deck uses ``gt``, ``lt`` and ``and``.

cml2cmos duty and delay measurements
   At ss the old ``cml2cmos_tb`` gave -46% duty and 25 ps of delay, because
   its rise and fall searches started at the same time and the first edge
   found could be a falling one, and the delay paired an input edge with the
   output edge of the one before. Each edge is now searched from the one
   before it, and each output edge after its own input edge.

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

Slow fb edge at the detector
   The loop settled with fb about 29 ps ahead of ref in the 600 ns transistor
   runs, while the pump alone gives under 2.5 ps. The third TSPC stage drove
   fb through its 1 um PMOS, so fb rose in 70 ps against 18 ps for the
   reference, and the detector's flip-flop answered it about 28 ps late
   (``static_edges_tb`` at tt on commit 16bdc97, -29.38 ps, integration
   notes). A kit ``sg13g2_buf_8`` now drives fb from the third stage, which
   gives a 20.7 ps edge and -3.61 ps (``static_edges_tb`` at tt on commit
   0249433). The buffer adds 46 to 81 ps to the release latency
   (``fbdiv_release_tb`` on 0249433: 455 to 943, 728 to 1217 and 248 to
   739 ps at tt, ss and ff) and raises ``fbdiv_tb``'s delay at tt from 297
   to 369 ps. The figures in the tables above come from the runs named there,
   before the buffer.
