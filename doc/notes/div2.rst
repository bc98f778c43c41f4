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
the cross-coupled pair M5/M6 with its tail M10 holds the state against the
holding loads M1/M4, which also replace the charge lost to leakage. M10 is
off while the latch tracks. The three clocked devices that the paper adds to
the conventional cell (M1/M4 and M10) all take a clock.

Every clocked gate is AC-coupled to the oscillator through a MIM capacitor and
biased through an rppd resistor. The tracking tail M9 takes its DC level from
``vbias``, shifted by the trim current on ``itrack``, and the regeneration
tail M10 from its latch's replica on ``vregen_m`` or ``vregen_s``. The
tracking loads M2/M3, the load legs and the holding loads M1/M4 take theirs
from ``pbias``. The oscillator's common mode (0.64 to 0.75 V, depending
on the corner and on the start-up) therefore never sets a device's operating
point.

The gates of M1/M4 (``phold``) have their own coupling capacitor C4 from
``ckb``, the phase that also drives the load gates, and their own resistor R4
to ``pbias``. C4 puts about half of the clock on them (0.46 to 0.52 in
``div2_tb``, against 0.93 to 0.95 on the load gates), so M1/M4 are weakest in
the latching half, where their on-resistance sets the regeneration, and
strongest in the tracking half, where they help M2/M3 restore the high
level.

Bias
----

``div2_bias`` makes both levels from the 20 uA of ``ibias``, so the tails and
the loads follow one reference.

* M1 (1.2 um) sinks the 20 uA, and its gate is ``vbias`` once the divider
  has settled. M9, M10 and the tail legs of the latches are mirrors of M1
  with the clock on their gates.
* M7 (2.4 um, twice M1) mirrors 40 uA into the PMOS diode M8 (2.5 um), whose
  gate is ``pbias``. The tracking loads, the load legs and the holding loads
  are PMOS mirrors of M8 with the clock on their gates. ``pbias`` follows the
  PMOS threshold over process, supply and temperature, and it is a
  low-impedance node (1/g_m of M8, about 3 kohm, with C2 of 600 fF).

The tail gates and their coupling capacitors hold about 1 pF on ``vbias``,
which the 20 uA of M1 alone charges in about 30 ns, and ``pbias`` carries
C2 and, behind R3 and R4, the coupling capacitors of both latches, which M8
alone settles with a time constant of about 6 ns. For the first 15 to 24 ns
after ``en`` rises a boost drives both:

* M2 (eight times M1) mirrors 160 uA through the PMOS mirror M10/M11
  (32 um / 0.26 um) into the diode M13 (eight times M1) on ``vbias``. M1's
  own gate is a small node and settles within a nanosecond.
* M30 (four times M7) sinks 160 uA more from ``pbias`` into the diode M28
  (four times M8), fed through M32 and M29 (16 um each, the drop of M6 at
  four times its current). Both legs run at the density of the settled
  ones, so ``pbias`` keeps its level and has five times the g_m.
* The timer R1 (81.4 kohm) and C3 (296 fF) delays ``en``, and four inverters
  square the ramp into ``boost`` and ``settled``. ``boost`` is high while
  C3 charges.
* When ``settled`` rises, M14 stops M2, M15 turns the PMOS mirror off, M16
  takes M13 off ``vbias``, M29 and M31 open the ``pbias`` legs, and the
  transmission gate M26/M27 joins ``vbias`` to M1's gate. The boost then
  draws no current.

When the oscillator starts, its common mode falls by about half a volt, and
C3 and C4 carry that step onto the load and holding gates. The load-gate
resistors R3 (5.98 kohm) bring the load gates back within a few nanoseconds,
and R4 (15.4 kohm with about 30 fF) the holding gates within about half a
nanosecond. R3 from each clock phase to ``pbias`` loads the tank with
12 kohm differentially, against the coil's parallel loss of about 290 ohm.

Every deck that starts with ``en`` high begins from the settled state,
where the boost legs are off and ``vbias`` is M1's gate.

When ``en`` is low, M12 opens the mirror, M3 pulls ``vbias`` to vss, M17
empties C3, M6 opens the diode M8 and M9 pulls ``pbias`` to vss. The tails
are then off and the loads fully on, so every output rests at vdd and no
static path is left. At the enable edge the loads start strong and the
tails come up with ``vbias``, so the latch passes through states with weak
tails and strong loads, never the reverse.

Resistors
---------

Every resistor is rppd with ``b=0``. Its value follows from the kit's ngspice
models: the sheet resistance ``rsh_rppd`` in ``cornerRES.lib`` (260 ohm per
square typical, 234 best case, 286 worst case), and in ``resistors_mod.lib``
a head resistance of 35 ohm um over the width at each end (``rzspec``) and a
width grown by 6 nm in the ``rppd`` subcircuit and 6 nm more in its model
(``xw``):

R = 260 ohm x L / (W + 0.012 um) + 2 x 35 ohm um / W

An operating point of each geometry at ``res_typ`` and 27 C gives the same
values to the last digit shown. The temperature coefficient (``tc1``
170 ppm/K) adds 1.7% at 125 C and takes 1.1% off at -40 C.

============== ============== =========== ======= ======= ======= =================
Resistor       Cell           W x L (um)  typ     bcs     wcs     Node
                                          (kohm)  (kohm)  (kohm)
============== ============== =========== ======= ======= ======= =================
R1, R2         ``div2_latch`` 0.5 x 30    15.4    13.9    16.9    tail gates
R3             ``div2_latch`` 0.5 x 11.5  5.98    5.40    6.56    load gates
R4             ``div2_latch`` 0.5 x 30    15.4    13.9    16.9    holding gates
R1             ``div2_bias``  0.5 x 160   81.4    73.3    89.5    boost timer
============== ============== =========== ======= ======= ======= =================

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
``ibias``                       in     20 uA from ``bias``
``en``                          in     high enables the divider
``vdd``, ``vss``                supply
=============================== ====== ==========================================

============== ================================================================
Cell           Ports
============== ================================================================
``div2_latch`` d db q qb ck ckb vbias vregen pbias trim3 .. trim0
               trimb3 .. trimb0 itrack vdd vss
``div2_bias``  ibias en trim5 .. trim0 trimb5 .. trimb0 vbias pbias
               vregen_m vregen_s itrack_m itrack_s vdd vss
============== ================================================================

Trim
----

The divider carries the I/Q spacing trim only. The duty trim sits in the
buffers (``cml_buf``), outside the divider's loop, because a duty leg inside
the loop moved the other phase's duty more than its own at ss. Of the trim
structures only the six minimum switches of the tracking-tail legs and their
wire (about 6 fF) reach a clocked node, the gate of M9, which carries the
204 fF of C1.

``trim_iq`` acts in three places, all in the same sense: a higher code
strengthens the slave against the master and lowers the I/Q error.

* Regeneration bias. A copy of M1 (M40) feeds 20 uA into the PMOS diode M41
  (5 um / 0.26 um), whose binary legs give 0.6 uA a unit. Each latch has a
  degenerated replica of its regeneration tail (M44 and M45, 5.1 um over
  841 ohm of rppd, 97 fF to vss) on ``vregen_m`` or ``vregen_s``, and each
  latch's R2 takes its gate bias from its own replica, so M10 carries 1.53
  times the replica's current plus the clock's share. The master's replica
  takes a fixed 56.3 units and the legs of ``trim_iq``, the slave's a fixed
  57.3 units and the legs of its complement, so both hold 88.3 units (53 uA)
  at code 32. Each leg's switch is half its leg's width, so the code is
  monotonic across 31 to 32. This part acts mostly at ss and tt, where the
  regeneration sets the latches' timing.
* Tracking-tail current. M90 (0.15 um) mirrors about 2.5 uA of ``vbias`` into
  the diode M91 (16 um / 1 um). Six legs of 0.15 to 4.8 um at 1 um length
  (M92 to M97) give 1 to 32 units of 34, 48 and 74 nA at ss, tt and ff, each steered by a pair of minimum switches to ``itrack_m`` with its
  bit low or to ``itrack_s`` with it high. ``itrack`` is the gate of M9, so
  the current raises that latch's tail bias across R1 (15.4 kohm) and moves
  the point on the clock where its tail turns on. The master-minus-slave
  current spans about ±2.1, ±3.0 and ±4.7 uA at ss, tt and ff. M98 (63
  units) feeds the diode M120, and its half-width mirrors M121 and M122 sink
  31.5 units from each latch's ``itrack``, so each latch gets -31.5 to +31.5
  units and the centre code leaves both tails at their untrimmed bias. This
  part sets the range at ff, where the regeneration bias has no say.
* Load legs. Each latch has four single-finger PMOS legs on each output
  (0.4, 0.8, 1.6 and 3.2 um), both legs of a bit on when the bit is high, so
  the outputs stay balanced at every code. One transmission gate twice the
  leg's width passes ``pckb`` to both legs' gates, and a pull-up holds them
  at vdd when the bit is low, so an off leg adds only its drain to each
  output and an on leg follows the load gate at 8.9 GHz. The legs take the
  top four bits of the code, the master's inverted, because a stronger master
  load raises the error. At code 32 the master has 2.8 um of legs on and the
  slave 3.2 um.

Sizing
------

Every device has L = 0.13 um except the bias block's mirrors. S is W/L.

====== ======== ======== ======= ================================================
Device Before   Now      S       Reason
====== ======== ======== ======= ================================================
M9     18 um    27 um    208     tracking gain at 9.345 GHz at ss with 20 fF of output wiring
M7, M8 16 um    26 um    200     above S23 with every load leg on (24 um)
M2, M3 12 um    18 um    138-185 R_on,23 146 to 204 ohm against a limit of about 400 ohm
M1, M4 5.0 um   9.6 um   74      above S10
M10    2.8 um   7.8 um   60      one device, the trim now in its bias; above S56
M5, M6 2.6 um   5.1 um   39      regeneration at the low clock of ss, smallest
C1     137 fF   204 fF           share on the larger M9
C2     183 fF   110 fF           only M10 and its wiring to drive
C3     603 fF   441 fF           0.85 to 0.88 of the clock on the load gates
C4     14 fF    31 fF            weaker holding loads while the latch regenerates
====== ======== ======== ======= ================================================

The order S9 > S78 > S23 > S14 > S10 > S56 of section 3.2 of the paper holds at
every trim code. The divider with its bias block draws 3.20 mA at tt, within
the 3.5 mA that the budget allows it when its range needs it (the loop's other
blocks draw 24 mW of 36 mW); the current row of the budget is 3.5 mA.

Resize for the drawn cell's wiring
----------------------------------

The first drawing carried about 40 fF of wiring on each output, clock input
and regeneration node against the 2 to 3 fF that the schematic was sized
with, and it stopped dividing. The schematic now carries the drawn cell's
targets on every node (``cells/div2_wires.spice``), and the divider's benches
take their clock from a Norton tank whose current gives, at 7.68 GHz, the
oscillator bench's smallest swing at that corner's supply (396, 294 and 443 mV
at tt, ss and ff). Because the current is held, the clock at 6.27 GHz is only
about 210 mV at ss.

The cell was first scaled by 1.5 with the trims moved off the clocked nodes.
It divided from 6.27 to 9.345 GHz at tt and ff, but at ss it failed the low
side at 225 mV of clock, and the regeneration speed read 0.08 at ss at
``trim_iq`` 0, where the two-sided trim had taken most of the master's
regeneration current (``div2_gm_tb``, scratch configuration on commit bd5ec94).
A stronger regeneration (M10 10.2 um, M5/M6 7.8 um) with a trim that only
ever adds current read 0.44 at ss but stopped dividing at the all-zero and
full-scale codes at 8.9 GHz, and so did duty legs of 0.45 and 0.55 um a unit.
The present cell keeps a moderate regeneration and a two-sided trim of half
the first one's range. With a 0.3 um transmission gate on every leg the larger
legs' gates followed ``pckb`` with about 50 ps of lag, which made the duty step
uneven (0.96% at tt); gates as wide as their legs removed it.

``div2_tb`` on commit 4bf4769:

============================== ====== ====== ======
Figure                         tt     ss     ff
============================== ====== ====== ======
I/Q range (deg)                -8.64  -10.47 -8.25
                               +8.61  +10.41 +8.30
Largest I/Q step (deg)         0.24   0.19   0.82
Duty of I, centre code (%)     50.01  50.00  50.00
Current (mA)                   3.11   1.97   3.99
============================== ====== ====== ======

These figures were run with the clock at the smallest swing of the tuning
table. With the oscillator itself at the band nearest 7.68 GHz, ``iq_duty``
gives at least ±5.1, ±5.5 and ±7.5 degrees at the mixer load at tt, ss and
ff (its table is in the feedback and buffer notes), and that is the range
that the trim works with. At ff the error rises by 0.69 degrees from code 31
to 32 instead of falling, where every leg of the three trims hands over to
the top bit's, so the binary search can end up to about 0.4 degrees from zero
there (``iq_trim``, feedback and buffer notes). The duty trim is in the
buffers, and the divider's own duty stays at 50%.

Regeneration at the balanced point
----------------------------------

``div2_gm_tb`` runs the whole divider with the bias block, the clock of
``div2_kick_tb`` (7.68 GHz at 0.34 V through 145 ohm per side) and the loads
of ``div2_range_tb``, with each latch's outputs tied by a 0 V source. The tie
holds each latch on the balanced trajectory that the free divider leaves only
by regeneration, and by symmetry it carries almost no current (1.4 to 14 uA
peak). Over the last two output periods of
a 2 ns run it takes, for each latch in its own latching half:

* g_m,56 as the mean g_m of M5;
* R_on,14 as the mean V_SD of M1 divided by its mean drain current, the
  on-resistance of the large-signal method.

It prints the product for both latches at ``trim_iq`` 0, 32 and 63 and the
worst of the six as ``gm56_ron14_min``, which the row ``div2_regeneration``
holds at 1.2 or more at every corner. Code 0 leaves the master with the
least regeneration current and code 63 the slave. 1/g_ds of M1 over the same
half, the incremental resistance that a small differential sees, reads 2.4
to 3.0 times higher, and the bench prints that product too
(``gm56_over_gds14_min``).

Results
-------

The figures of this section are of the cell before its resize, from the
schematic, from one run of each deck with ``signoff sim`` on commit daad93d;
those of the resized cell are in the section above and in ``signoff run``. The crossings are slow-cold (``--corner ss
--at temp=-40``) and fast-hot-low (``--corner ff --at temp=125 --at
vdd=1.14``). ``div2_range_tb`` carries the ``at`` of its two rows, so at the
plain corners it was run with ``--at temp=27``, ``125`` and ``-40``.

``div2_tb`` takes a 0.45 V sine at 7.68 GHz through 50 ohm and its 20 uA
from the ``bias`` block, and loads each output with a 30 fF MIM capacitor and
5 fF of wire in place of the CML inputs.

============================== ====== ====== ====== ===========
``div2_tb``                    tt     ss     ff     Target
============================== ====== ====== ====== ===========
I frequency (MHz)              3839.7 3839.8 3839.6 3840
I/Q error (deg)                -0.05  -0.03  -0.03  0
I duty (%)                     50.02  50.02  50.01  50
I swing, single-ended (mV)     689    487    833
I common mode (mV)             841    866    847
Current (mA)                   2.18   1.66   2.59   < 2.0 at tt
I/Q error, trim_iq 0 (deg)     +6.03  +4.20  +8.10  > +3
I/Q error, trim_iq 63 (deg)    -5.96  -4.18  -7.96  < -3
I duty, trim_duty_i 0 (%)      45.57  46.60  45.44
I duty, trim_duty_i 31 (%)     54.15  53.19  54.24
Q duty, trim_duty_q 0 (%)      45.58  46.60  45.44
Q duty, trim_duty_q 31 (%)     54.11  53.18  54.21
Largest period step (ps)       0.002  0.002  0.003  < 1
Off, clock running (uA)        9.13   11.5   14.1
Off, clock stopped (uA)        0.009  0.066  0.010  leakage
C_L (fF)                       54.2   52.7   55.8
R_on,23 (ohm)                  181    228    147    < limit
R_on,23 limit (ohm)            660    678    641
R_on,14 in hold (ohm)          1606   1862   1477
``vbias`` (mV)                 584    579    568
``pbias`` (mV)                 539    471    634
Clock share, load gates        0.94   0.95   0.93
Clock share, holding gates     0.49   0.52   0.46
Clock share on M10, code 0     0.85   0.87   0.83
Clock share on M10, code 32    0.74   0.78   0.70
Clock share on M10, code 63    0.65   0.71   0.59
Size order holds               yes    yes    yes
Failed checks                  0      0      0      0
CPU (s)                        150    153    153
============================== ====== ====== ====== ===========

The current at tt misses its 2.0 mA target by 0.18 mA, as before the holding
loads took a clock.

``div2_gm_tb``:

============================== ====== ====== ====== ========= =============
Figure                         tt     ss     ff     slow-cold fast-hot-low
============================== ====== ====== ====== ========= =============
balanced level (mV)            1007   956    1071   949       982
g_m,56 at code 32 (mS)         0.556  0.301  0.845  0.481     0.440
R_on,14 at code 32 (ohm)       5198   5892   4795   8561      3847
1/g_ds,1 at code 32 (ohm)      15008  16423  13466  25314     9107
product, code 32               2.89   1.77   4.05   4.10      1.69
product, master at code 0      2.00   1.42   2.46   2.64      1.30
product, slave at code 63      2.01   1.42   2.48   2.65      1.30
``gm56_ron14_min``             2.00   1.42   2.46   2.64      1.30
``gm56_over_gds14_min``        5.20   3.58   6.27   6.81      2.90
CPU (s)                        15     17     18     16        15
============================== ====== ====== ====== ========= =============

The same deck on the unclocked latch (commit d509219, M1/M4 6 um on
``pbias``) gave ``gm56_ron14_min`` 0.80, 0.57, 0.98 and 0.60 at tt, ss, ff
and fast-hot-low, with R_on,14 of 1996, 2268, 1841 and 1693 ohm at code 32.

``div2_kick_tb`` starts the divider balanced at 7.68 GHz and full swing and
prints the time until I divides (``escape_ns``, the worst of the three code
sets):

======================== ====== ====== ====== ========= =============
Figure                   tt     ss     ff     slow-cold fast-hot-low
======================== ====== ====== ====== ========= =============
clock at ``ckp`` (mV)    332    337    328    330       335
balanced level (mV)      1089   1031   1149   1015      1042
escape, centre (ns)      1.35   2.39   1.09   1.35      3.43
escape, codes 0 (ns)     0.96   0.96   0.57   0.70      1.73
escape, full codes (ns)  0.83   1.09   0.70   0.57      1.60
I peak, centre (mV)      464    309    561    438       286
CPU (s)                  73     71     79     79        71
======================== ====== ====== ====== ========= =============

``div2_balanced_escape`` allows 4 ns. With ss transistors and best-case
passives the escape takes 2.91 ns, with ff transistors and worst-case
passives 1.09 ns (``crossings/passives.toml``, 65 and 63 CPU seconds).

``div2_range_tb`` prints the largest deviation of eight I and Q periods from
two input periods and the largest step between successive periods. It fails a
case above 1% or below 150 mV of swing at I. The clock amplitude is the one
reached at ``ckp``.

==================== ======== ======== ======== ======== ======== ======
Corner               ck (mV)  6.6 GHz  8.9 GHz  step at  swing    failed
                     6.6/8.9  err, %   err, %   8.9 GHz  6.6/8.9
                                                (ps)
==================== ======== ======== ======== ======== ======== ======
tt                   403/358  0.02     0.02     0.006    821/560  0
ss                   408/364  0.02     0.15     0.49     622/395  0
ff                   398/354  0.01     0.02     0.005    939/673  0
ss, -40 C            399/353  0.02     0.26     1.11     750/486  0
ff, 125 C, 1.14 V    405/363  0.03     0.06     0.19     650/455  0
ss, bcs passives     410/369  0.07     0.09     0.34     611/420  0
ff, wcs passives     395/348  0.01     0.04     0.17     937/609  0
==================== ======== ======== ======== ======== ======== ======

Each run at a corner covers two conditions and took 42 to 64 CPU seconds; a
single crossing took 20 to 22 s.

``wakeup_tb`` (35 ns runs):

==================== ====== ====== ====== ========= =============
Figure               tt     ss     ff     slow-cold fast-hot-low
==================== ====== ====== ====== ========= =============
osc_mhz              7705.7 7862.1 7525.3 7892.1    7589.4
osc_start_ns         4.74   6.40   3.95   8.76      4.58
divide_ns            15.5   20.0   13.4   16.1      14.9
i_peak_final_mv      641    371    808    539       384
CPU (s)              123    131    139    124       114
==================== ====== ====== ====== ========= =============

``div2_wakeup`` allows 25 ns, which leaves 5 ns of margin at ss. At tt, ss
and ff I still divides 9 to 14 ns after the tank has reached 90% of its
swing, not within a few ns.

The ``lock`` bench (``signoff sim signoff/alcove.toml lock --corner
tt,ss,ff``) on commit daad93d locked at every corner (``locked`` 1), with the
settling run ending at -6.7, -10.0 and -7.3 ps and the ten transistor cycles
correcting from 112, 122 and 105 ps to 39, 31 and 46 ps at tt, ss and ff
(822, 746 and 818 CPU seconds).

Drawn cell
----------

``div2`` is one leaf cell drawn in Magic (``layout/div2.tcl``), and
``signoff/div2.toml`` simulates its capacitance-only extraction. The
hand-written top in ``cells/div2.spice``, its LVS schematic, carries no
estimated wiring. The loop's benches in ``signoff/alcove.toml`` still simulate
the schematic, because the extraction misses the rows below, and for them
``make netlist`` adds the pre-layout estimates of ``cells/div2_wires.spice``
(2 fF on each output, 3 fF on each clock input, 1 fF on ``vbias`` and 2 fF on
``pbias``) in ``build/cells/div2_wired.spice``. The wiring between the cell
and its next stages stays in the benches and in ``blocks/alcove.spice``.

Leaving out the estimates, as the drawn cell's schematic does, moved the
schematic's figures at tt only a little
(``signoff sim`` at tt, schematic, commit 4091de6 with the estimates against
commit 0a199bf without them):

=============================== ========= ========
Figure                          4091de6   0a199bf
=============================== ========= ========
``div2_tb`` I swing (mV)        689       705
``div2_tb`` current (mA)        2.178     2.184
``gm56_ron14_min``              1.997     2.035
``div2_kick_tb`` escape (ns)    1.350     1.349
``wakeup_tb`` divide (ns)       15.50     15.49
``vco`` highest frequency (GHz) 8.253     8.263
``vco`` ``osc_margin_high`` (%) 7.46      7.59
=============================== ========= ========

``div2_gm_tb`` reads g_m of M5 and the current and g_ds of M1 from the
devices themselves, which the extraction renumbers and splits into fingers.
It is a Python command bench that flattens the corner's netlist of ``div2``,
finds M5 of each latch as the NMOS between qb and the latch's ``regen`` net
with its gate on q, and M1 as the PMOS between qb and ``vdd`` with its gate on
``phold``, either way round and with every finger. The fingers found must add
up to the schematic's width within 1%. On the schematic it prints the same
figures as the deck it replaces. ``div2_tb`` still reads its sizes and the
slave's input capacitance from the schematic's devices and runs only with
``--schematic``.

``div2_range`` (in ``signoff/div2.toml``) drives the cell alone as
``div2_range_tb`` does and looks for the highest and lowest input frequency
at which it divides, at the all-zero, centre and full-scale codes. A run
divides when eight I and eight Q periods from 3 ns each lie within 1% of two
input periods, with 150 mV of single-ended swing on both. Each search runs at
the limit (8.9 or 6.6 GHz) and once more halfway to 10% beyond it, or 10%
inside it where the limit fails, so ``margin_pct`` reads 5, 0, -5 or -100%.
On the schematic it printed 5% at tt, ss and ff, with every code dividing
from 6.27 to 9.345 GHz (``signoff sim --schematic`` on commit 0a166a9, 94,
103 and 103 s for the twelve runs).

The rows on the extraction of the layout of commit 7e56500, against the
schematic of commit 0a199bf (``signoff sim`` of each bench, one corner a run;
the crossings are slow-cold and fast-hot-low as in the rows):

================================ ====== ====== ====== ====== ====== ======
Row (figure)                     tt     ss     ff     tt     ss     ff
                                 sch.   sch.   sch.   ext.   ext.   ext.
================================ ====== ====== ====== ====== ====== ======
``div2_regeneration`` (>= 1.2)   2.035  1.447  2.500  1.187  0.979  1.338
``div2_balanced_escape`` (ns)    1.35   2.39   1.09   never  never  1.49
``div2_wakeup`` (ns)             15.5   20.0   13.4   15.5   never  13.3
``divider_range`` (%)            5      5      5      -100   -100   -100
``div2_range_tb`` failed checks         0      0             2      2
================================ ====== ====== ====== ====== ====== ======

The extraction of commit 4851475, whose outputs carried 75 to 77 fF,
gave ``gm56_ron14_min`` 1.146, 0.969 and 1.266, ``divider_range`` -100% at
every corner, no escape from the balanced state at tt and ``divide_ns``
16.8 ns at tt.

Case: the drawn cell misses ``div2_regeneration``, ``div2_balanced_escape``
and ``div2_wakeup`` at ss, the first two at tt as well, ``divider_range`` at
every corner and both ``div2_range_tb`` crossings.

Cause, in part: the extraction puts 55 to 57 fF of wiring on each output,
against the 2 fF that the schematic assumed and about 54 fF of load, and
41 to 42 fF on each clock input. ``div2_tb`` at tt on the extraction (a run
that stops at the device probes) gives an I swing of 345 mV against 705 mV
on the schematic, and the clock at ``ckp`` in ``div2_kick_tb`` falls from
335 to 255 mV behind the 145 ohm source. At ss the cell divides in none of
the twelve runs of ``div2_range`` (6.6 to 8.9 GHz), and at the centre code
its outputs follow the clock with about 60 mV of swing. The regeneration
product does not follow the output wiring (commit 41aa029 below). On
7e56500 g_m,56 at code 32 falls from 0.560 to 0.514 mS and the balanced level
rises from 1006 to 1036 mV, and ``div2_tb`` puts 0.62 of the clock on the
regeneration tail's gate against 0.74 on the schematic, with 42 fF of wiring
on ``gate_regen`` beside C2.

Fix: open, for the layout's wiring or the latch's sizes.

The extraction of commit 41aa029, with 40 to 41 fF on each output, gave
``gm56_ron14_min`` 1.177, 0.964 and 1.341 at tt, ss and ff, an escape of
3.70 ns at tt and none at ss, and ``divider_range`` -100% at tt, where the
centre code divided at neither 8.455 nor 8.9 GHz. The other rows were not run
on that layout.

With the extraction of 7e56500 the tank of ``wakeup_tb`` runs at 7471 MHz
at tt, against 7714 MHz with the schematic. The ``vco`` bench was not run on the
extraction.

On the extraction ``div2_range`` took 353 to 393 CPU seconds a corner, three
to four times the schematic. The extraction holds 737 transistors, one for
each finger, where the schematic has 156.

Design notes
------------

Latch sizes for the drawn cell's wiring
  The schematic was sized with 2 fF of wire on each output and none on the
  clocked gates. The range deck was run on copies of the schematic netlist of
  commit 61f5a55 with wire capacitors added (``signoff sim ... div2_range
  --schematic``, the deck not yet committed), so every figure here comes from
  the schematic with modelled wire, not from an extraction. The wire is the
  aim of the compacted layout: 30 fF on each output (5 fF of it between the
  pair), 41 fF on ``ckp`` and ``ckn`` (15.5 fF between them), 20 fF on
  ``gate_regen``, 15 fF on ``pckb``, 8 fF on ``gate_track`` and 5 fF on
  ``phold``. ``regen`` and ``tail`` carry the 43 and 21 fF of the extraction
  of commit 7e56500.

  ================================================ ====== ====== ======
  ``divider_range`` (%)                            tt     ss     ff
  ================================================ ====== ====== ======
  present sizes, no added wire                     5      5      5
  present sizes                                    -100   -100
  M2/M3 22 um, M7/M8 26 um, M9 27 um               5      -100   -5
  the same with C1 12 x 12 um                      0      -100   0
  the same with the wire of 7e56500                -100
  ================================================ ====== ====== ======

  The first row is the schematic alone (tt and ff from the runs above), and a
  blank was not run. The last row carries 55 fF on each output, 42 fF on
  ``gate_regen``, 30 fF on ``pckb`` and 11.2 fF on ``phold``.

  Two effects set the limit. At tt and ff, with every code at 0, successive I
  periods alternate by 1 to 4% and the alternation is not damped (8.9 GHz,
  10 ns). The unequal duty legs excite it and the wire on ``regen`` sustains it.
  With M2/M3 at 16 um, M7/M8 at 20 um and M9 at 24 um, tt gives 5% with no
  wire on ``regen`` and -100% with 10, 20 or 43 fF. Wider loads lower the
  legs' share of the output and damp it. At ss, 25 fF more on each output
  alone stops the division at 8.455 and 8.9 GHz. With the wider sizes the
  divider follows the clock for about 2.5 ns after the start, and its periods
  come within 1% only near 5 ns, while the deck measures from 3 ns. With the
  clock wire the clock at ``ckp`` in ``div2_kick_tb`` at ss falls from 337 to
  254 mV, and the balanced state does not escape within 8 ns, with the present
  sizes and with the last ones.

  Tried at ss without a gain: more clock on M1/M4 and M10 (C4 3.5 x 3.5 um,
  C2 12.6 x 12.6 um), which also made tt worse; M5/M6 at 3.0 um with M10 at
  3.2 um; stronger loads from the bias (M8 of ``div2_bias`` at 2.0 and
  1.6 um); a wider tracking tail alone (M9 at 27 um). More clock on M9
  (C1 12 x 12 um) helped most. With the last sizes the divider draws 2.86 mA
  at tt (``div2_tb`` on the same copy), against 2.18 mA. The schematic is
  unchanged, because no sizing met ``divider_range`` at all three corners with
  this wire.

Holding loads without a clock (R15)
  The latch had M1/M4 on ``pbias`` with no clock, so it lacked the clocked
  leakage-compensation devices of the paper's cell, and at fast-hot-low the
  balanced state took 5.25 ns to escape at centre codes. The first clocked
  version (see R1 below) had taken its C4 from ``ck``, the latch's own
  tracking phase, which made M1/M4 strongest in the latching half. C4 now
  comes from ``ckb``. Three attempts, each in copies of commit d509219 with
  the latch netlist edited, run with ``signoff sim`` at fast-hot-low
  (``div2_kick_tb`` at centre codes) and slow-cold (``div2_range_tb`` at
  8.9 GHz):

  ========================================== =========== ============
  M1/M4 and C4                               escape (ns) slow-cold, %
  ========================================== =========== ============
  6.0 um, unclocked (before)                 5.25        0.63
  6.0 um, C4 14 fF                           4.73        0.08
  6.0 um, C4 25 fF                           4.99        0.05
  6.0 um, C4 55 fF                           none in 8   
  6.0 um, C4 14 fF, C1 10.5 x 10.5 um        3.95        
  4.0 um, C4 14 fF                           2.91        1.32 (fails)
  4.5 um, C4 14 fF                           3.17        0.55
  5.0 um, C4 25 fF                           3.69        0.16
  5.5 um, C4 25 fF                           4.21        0.08
  5.0 um, C4 14 fF (kept)                    3.43        0.26
  ========================================== =========== ============

  With the clock from ``ckb`` at 6 um, g_m,56 over g_ds of M1 at
  fast-hot-low rose from 1.12 to 2.14, 2.63 and 3.28 with 14, 25 and 55 fF,
  but the escape hardly moved: M1/M4 are stronger in
  the tracking half, which lowers the tracking gain by about as much as the
  latching half gains, and with 55 fF the divider stayed balanced. The
  clock cured the slow-cold ringing, because the high level is now restored
  in the tracking half, and that margin was spent on narrower devices.
  4.0 um also meets S14 > S10 at code 63 only by 0.2.

Regeneration figure from a spare latch (R16)
  ``div2_tb`` printed g_m,56 R_on,14 as 15.4 to 15.7 from a spare latch
  whose tied outputs settled at 0.68 V, where M1/M4 saturate and 1/g_ds is
  large. The running divider balances at 0.95 to 1.07 V (``div2_gm_tb``),
  where the product of the unclocked latch was 0.57 to 0.98. The spare
  latch is gone from ``div2_tb``, and ``div2_gm_tb`` takes both factors on
  the running divider's balanced trajectory (see above).

Resistor values in the notes (R19)
  These notes and the latch drawing gave R3 as 3 kohm, R1/R2 as 16 kohm and
  the boost timer as 85 kohm. From the geometry and the kit's sheet
  resistance they are 5.98, 15.4 and 81.4 kohm (see Resistors). The trial
  values of the load-gate resistor below carry the labels of that round; the
  kept one was 0.5 um by 11.5 um, and the geometries of the 2 and 4 kohm
  trials were not recorded.

Division 34 to 45 ns after the tank's swing
  With the bias of the first loop on transistors, ``wakeup_tb`` gave I with
  full swing 42.8, 51.9 and 37.4 ns after ``vco_en`` at tt, ss and ff, 34 to
  45 ns after the tank reached 90% of its swing. A copy of the deck at tt
  with the bias nodes written out showed the cause. When the tail of the
  oscillator turns on, the tank's common mode falls by about half a volt,
  C3 carries the fall onto the load gates, and they went from +14 mV to
  -285 mV at 4 ns and came back through R3 (then 0.5 um by 30 um, 15.4 kohm,
  with 600 fF, about 10 ns) to only 400 mV by 28 ns. Their current through
  R3 also held ``pbias`` down. Until the loads had weakened, the outputs sat
  near vdd, and the division began at 33 ns.

  Four attempts, each in copies of ``wakeup_tb`` and ``div2_range_tb`` run
  with ``signoff sim`` outside CI:

  * R3 labelled 2 kohm: I divided at 23.5 ns at tt. Adding the ``pbias``
    boost legs gave 15.0, 21.2 and 12.0 ns, and a ``vbias`` boost of
    160 uA instead of 80 uA gave 12.5, 16.9 and 10.7 ns, but
    ``div2_range_tb`` at fast-hot-low failed at 8.9 GHz (2.20%, clock 366
    instead of 377 mV), because the resistors load the tank.
  * 15.4 kohm with an NMOS switch (2 um) across R3 while ``boost`` is high:
    the switch rectified the clock and pushed the load gates up; no
    division within 35 ns at ss, slow-cold 8.9 GHz at 1.00%.
  * The switch (4 um) in series with a resistor labelled 1.6 kohm: 12.5,
    23.5 and 9.4 ns, but its capacitance cut the clock at slow-cold to
    363 mV, and slow-cold 8.9 GHz failed (1.05%).
  * The boosts alone with R3 at 15.4 kohm: 28.6 ns at tt and no division
    within 35 ns at ss.

  R3 labelled 4 kohm gave 14.0, 18.3 and 12.0 ns. R3 of 0.5 um by 11.5 um
  (5.98 kohm, labelled 3 kohm at the time) gave 15.6, 19.5 and 13.4 ns and
  was kept.

Stuck in the balanced state at ss (R1)
  In the whole IP at ss the divider settled into a state with both outputs of
  each latch equal and never divided. The old bias needed tens of
  nanoseconds after ``en`` rose, so the oscillator started with loads far
  weaker than the tails; with the bias settled, the divider still stayed
  balanced while the tank grew slowly to 0.37 V single-ended. ``pbias`` is
  now held at vss while disabled, so the loads lead the tails at enable, and
  M8 of the bias went from 2 um to 2.5 um. With the clock on M1/M4 through
  a C4 of 25 fF from ``ck``, ``div2_kick_tb`` at ss took 4.99 ns to escape at
  centre codes, and the product at code 0 at ss was 1.07 by the spare-latch
  probe of the time. C4 was then removed, and M1/M4 sat on ``pbias`` until
  R15 above.

Dead at slow-cold and fast-hot-low (R9)
  ``div2_tb`` at ss with -40 C and at ff with 125 C and 1.14 V only followed
  the clock, and 40 ns runs of ``div2_range_tb`` gave no division at 6.6 GHz
  at slow-cold and a 32 mV residue at fast-hot-low. The fixed vdd/2 level of
  the load gates did not track the tails' mirror bias. With the load gates
  on the PMOS mirror, the diode size sets the balance: M8 at 3 um and M1 at
  1.5 um rang at slow-cold 8.9 GHz (5.3%), M8 at 2 um left a 36 mV residue
  at fast-hot-low, and M8 at 4 um failed at slow-cold. More tail current
  (M1 1.2 um, M7 2.4 um) with M8 at 2 um divided at all seven corners and
  crossings, and M8 went to 2.5 um for R1.

Ringing and late division at 8.9 GHz with unclocked M1/M4
  With M1/M4 at 4.4 um on ``pbias`` and C1 at 97 fF, ``div2_range_tb``
  failed at slow-cold (1.51%, steps of 5.0 ps) and at ss with bcs passives
  (2.72%), both at 8.9 GHz. At slow-cold the I periods rang (249, 208,
  233 ps) for about 4 ns, because the weak unclocked loads left each latched
  high level short of its rail. At ss with bcs passives the divider stayed
  balanced until about 2.9 ns. M1/M4 went to 6.0 um and C1 to 9.5 x 9.5 um
  (0.11% and 0.60%). Scaling the whole latching section by 1.4, or M9 at
  24 um, made the latch too strong for the input pair to overturn within
  56 ps at slow-cold.

Regeneration order only at centre codes (R3)
  With M10 at 2.4 um (S 18.5) and legs of 0.15 um / 0.78 um, S10 ran from 18.5
  at code 0 to 29.8 at code 63, below S56 (20) at one end and above S14 (27.7)
  at the other. The legs also loaded the 97 fF coupling capacitor, and
  ``div2_tb`` at tt gave 0.76 of the clock on the M10 gate at code 0 and 0.54
  at code 63. M10 went to 2.8 um, the leg length to 1.0 um and C2 to
  180 fF. The I/Q trim range fell from ±7.5 to ±5.9 degrees at tt.

Alternating I period at ss with end duty codes
  ``div2_tb`` at ss measured I periods alternating between about 274 ps and
  247 ps at ``trim_duty_i`` 0 and 31. The deck now prints the largest step
  between successive I and Q periods over six periods at every code
  (``period_step_max_ps``) and fails any step above 1 ps.

Duty legs inside the divider's loop
  ``iq_trim`` at ss with eight mismatch samples (commit 5471eb6) ended three
  samples with the duty of I at 53.72, 58.39 and 47.47%, one of them with
  ``trim_duty_q`` at its end stop. Each latch's duty legs set a DC offset on
  its output, and the next latch carries that offset round the loop, so at
  ss a step of ``trim_duty_i`` moved Q by 0.86% and I by 0.68%, and in one
  sample each code moved the other output about ten times as far as its own.
  The pass for Q then undid the pass for I. Static legs and legs gated from
  ``phold`` coupled the same way (scratch runs at ss, three samples). The
  duty legs moved into the buffers, where a code moves its own output alone,
  and the divider's load legs now carry the I/Q trim, both legs of a bit
  switching together.

I/Q trim without reach at ff
  The same chain gave -0.03 and +0.09 degrees at ``trim_iq`` 0 and 63 at ff,
  because the regeneration bias that the trim moved has no say over the
  latches' timing there. A DC current into one latch's tracking-tail gate
  moves the point on the clock where that tail turns on, and 2 uA into
  either latch moved the I/Q error by 3.6, 1.8 and 0.8 degrees at ff, tt and
  ss (scratch runs with ideal sources; unlike the earlier legs beside M9, it
  shifts the turn-on rather than the current). Binary legs steering such a
  current between the two latches, with the regeneration bias and the load
  legs, now give +5.33/-5.27, +6.16/-6.08 and +7.03/-6.95 degrees at tt, ss
  and ff at the mixer load at ``trim_iq`` 0 and 63 (``iq_duty``, ``signoff
  sim`` on commit 4bf4769).

Load legs' pass gates on the tank
  With the pass gates TNQ/TPQ at twice their leg's width, the clean-clone CI
  run of commit ccf39f4 read the oscillator's margin above 7.68 GHz at ff as
  1.91% against 2%. A copy of the ``vco`` bench that runs band 0 alone at ff
  put the top of the window at 7.827 GHz, against 7.845 GHz on the design
  before the duty legs moved into the buffers (commit 343bcc9). The gates' diffusion sits on pckb,
  which C3 (441 fF) couples to the clock, so it loads the tank. At the leg's
  width the same copy read 7.860 GHz (2.34%), and ``iq_duty`` read the reach
  above, up at tt and ss and down from +7.55/-7.53 degrees at ff (commit
  4bf4769).

Tracking-tail trim at the low end of the range
  With units of 41, 58 and 87 nA (M91 12 um / 5 um) and no returned mean,
  ``div2_range`` read -100% at every corner: at 6.6 GHz the I and Q periods
  erred by 5 to 9% at every code (tt), because the legs' 63 units raised both
  tail gates by 28 to 43 mV. Without the current the same deck read 5% at
  tt. Half the units (M91 24 um / 1 um, which also settles faster) read 5, 0
  and 5% at tt, ss and ff, and with the mean returned (M98, M120 to M122) ss
  divided at 6.27 GHz at the centre code again, but the reach at tt fell to
  4.2 degrees, under the 4.5 that the logic bench's slow case needs (its
  slow case ended at trim_iq 63). The present units (M91 16 um / 1 um) read
  5, -5 and 5%: at ss the full-scale code leaves a Q period 1.05% off at
  3 ns at 6.6 GHz against the deck's 1% (pending ``div2_range_margin``).
  Each figure is from ``signoff sim`` of ``div2_range`` or ``iq_duty`` on
  that version of the schematic.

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

No division when the oscillator drove the divider
  The tank sits at about 0.73 V at tt, while M1 to M4 had taken the clock
  DC-coupled and had been sized for a clock centred at vdd/2. Every clocked
  gate is now AC-coupled.

Start-up inside the measurement window at ss
  With its measurements starting at 3.5 ns, ``div2_tb`` at ss reported
  3847.5 MHz from 7.68 GHz. The windows now start at 6.5 ns.

Bias too slow for the oscillator's fast start
  Once the oscillator reached its swing within 10 ns of ``vco_en``,
  ``wakeup_tb`` gave no division at tt or ss within 30 ns. ``vbias`` was the
  gate of M1 itself, so the 20 uA reference had to charge the tail gates and
  their coupling capacitors (about 1 pF) alone, which takes about 30 ns.
  ``vbias`` then came from its own diode M13 fed with 80 uA by a mirror that
  ``en`` switched, but in the clean-clone CI run of commit 1739196 the range
  deck at slow-cold gave a 7.85% period error at 8.9 GHz, where the earlier
  bias gave 0.60%. See the next note.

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
  the earlier bias, because M2's drain and M11's source-drain voltage sat
  far below those of M1 and M10, and both differences lower the current of
  short-channel devices in the same direction as the supply falls. The
  mirror is now only a start-up boost, ended by a timer 15 to 24 ns after
  the enable, when a transmission gate joins ``vbias`` to M1's gate. Of
  four hand-overs tried in a transient copy of the bias with the whole
  divider on it, stopping M2, the PMOS mirror and M13 on the same edge gave
  a peak on ``vbias`` of under a nanosecond and was kept.

Benches
-------

=================== ===========================================================
Bench               What it runs
=================== ===========================================================
``div2_tb``         7.68 GHz sine drive through 50 ohm, ``bias`` block,
                    30 fF + 5 fF loads; centre, trim_iq 0, 1, 31, 33, 62
                    and 63; period steps, clock shares, load
                    on-resistance, size order, current with ``en`` low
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
``div2_gm_tb``      the clock, bias and loads of ``div2_kick_tb`` with each
                    latch's outputs tied; g_m,56 R_on,14 of both latches in
                    their latching half at trim_iq 0, 32 and 63, 2 ns each;
                    a Python command bench that finds M5 and M1 by their nets
``div2_range``      the bias, clock and loads of ``div2_range_tb``; highest
                    and lowest input frequency that divides at the all-zero,
                    centre and full-scale codes, twelve runs
``wakeup_tb``       ``bias``, ``vco`` in band 9 with vtune at ``vmid``, the
                    divider and all its loads with ``cml2cmos``; ``vco_en``
                    rises at 0.5 ns from the disabled state and the tank starts
                    from its own thermal noise; 35 ns
=================== ===========================================================

``divide_ns`` is the time from the enable edge to the first rising edge of I
after which every I period is within 1% of two oscillator periods and every
period's differential peak is at least 90% of the last one's, with at least
20 such periods before the end of the run. A run in which I never divides
prints 1000. ``osc_start_ns`` is the time until the tank's differential swing
first reaches 90% of its final peak-to-peak.
