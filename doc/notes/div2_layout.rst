Divide-by-two layout
====================

Floorplan
---------

The drawing described here is of the divide-by-two before its resize for the
drawn cell's wiring, with five-bit duty legs in the latches' loads, which have
since moved into the buffers, and without the tracking-tail trim, so it does
not match the present schematic and is to be redrawn (pending ``div2:lvs``).

The drawn cell ``div2`` (149.7 x 107.9 um) is written by ``layout/div2.tcl``,
which places the kit's own Magic device generators and draws every wire
itself. ``make layout`` runs it and ``layout/mark_gds.py`` adds the rppd
markers to the GDS that sign-off reads.

The master latch lies left of a vertical axis and the slave right of it. Both
are drawn by the same procedure in a local frame whose x is mirrored for the
master, so the slave is the master's exact mirror image, down to the order of
the source and drain contacts. Each latch is a block of device rows
(40 x 55 um) next to the axis, with the four MIM coupling capacitors and the
four rppd bias resistors in a column on its outer side. The bias block is
placed below the master and the row of 16 trim inverters below the slave, to
the right of the bias resistors. The trim lines run between them and the
latches.

The output devices of each latch form one cluster about a core centre line
20 um from the axis: the regenerative pair, the input pair, the loads and the
duty legs. The tail legs lie below it and start at the axis. The two halves of
every row in the cluster are mirrored about the centre line, q on the inner
half and qb on the outer one.

Source and drain contacts drop on Metal1 to a channel of Metal2 tracks on one
side of a row, and the gates reach a channel on the other side. A row can be
drawn flipped, with its gates below, so that two rows face each other across
one shared channel and each net there needs one track for both. Supply
contacts drop on Metal1 straight to their tie strip, so supplies take no
track. Metal3 risers join the tracks of one net across rows, and each track
runs on only to the nearest riser of its net. Tracks and risers are 0.2 um
wide on a 0.54 um pitch, with their via pads stretched along them. Metal4
carries the lines to the capacitors, the supply rails and the trim lines, and
Metal5 the clock lines and the cross-over between the latches.

The rows of one latch, from the bottom:

================ ============================================ =========================
Row              Devices                                      Shared channel
================ ============================================ =========================
leg 5, two rows  M21 and M20 in halves, switch inside         gates, upper row flipped
leg 4            M23 switch, M22 leg                          gates with the next row
legs 3 to fix    M24..M33, each leg after its switch          (flipped)
clocked tails    M10 in two halves either side of M9
regeneration     M5, M6 as ABBA halves, a dummy at each end   gates with the next row
input pair       M7, M8 as ABBA halves, a dummy at each end   (its drains)
loads            M2, M3 outside, M1, M4 inside, dummies       gates with the next row
duty 4a          M40/M41 and M50/M51, first halves, flipped   sources, drains with next
duty 4b          second halves
duty 3           M42/M43 and M52/M53, flipped                 gates with duty 4b
duty 2 to fix    M44..M49 and M54..M61
================ ============================================ =========================

Substrate ties run below the first leg row, between the leg pairs, above the
last leg row and on both sides of the clocked tails. Well ties run below the
loads, between the third and the last duty row and at the top of the well.

The sizes of the input pair, the regenerative pair, both tails, both loads,
the four capacitors and the four bias resistors are one table, ``size``, near
the top of the latch procedures, and the capacitor stack follows from it. The
binary tail and duty legs are written out in their rows.

Matching
--------

* The master and the slave are mirror images about the clock axis.
* M7/M8, M5/M6, M2/M3 and M1/M4 are common-centroid in one dimension, each
  device split into two mirrored halves, and the rows of M5/M6, M7/M8 and the
  loads end in dummies whose gate, source and drain sit on the rail.
* M10 is split into two halves on either side of M9, so the two clocked tails
  share one centre.
* The q and qb risers of each latch lie 1.2 um either side of its centre
  line. Under the well a vss riser runs on the centre line between them, and
  over it the ``pckb`` riser, which serves both halves alike. The d and db
  risers lie outside q and qb, and the tail and regeneration risers outside
  those.
* Where q and qb have tracks of their own, they are drawn to the same length
  with a static track (vss or vdd) between them. The track farther from the
  row goes to qb in the regeneration row and to q in the loads, which leaves
  the four outputs within 2% of each other. In the duty rows q and qb share
  one track level, each half running to its own riser.
* The two halves of leg 4 are identical rows that face each other, so every
  contact column of one meets the same net in the other.
* The legs of the last leg row are spaced so that their gate contacts either
  land on those of the row they face or keep their vias apart, which keeps
  gate_regen on one track for the pair.
* The duty legs of q and qb are mirrored, and the fixed qb leg is balanced by
  an empty space as wide as that leg and its switch on the q side.
* ``ckp`` and ``ckn`` run as two 2 um Metal5 lines above the latches. Each
  latch takes its complement clock (``ckb``) from the lower line into the
  joined bottom plate of C3, C4 and C2, and its own clock (``ck``) from the
  upper line down a strap on the outer edge into C1. The lines cross once on
  the axis, where ``ckn`` stays on Metal5 and ``ckp`` passes under it on
  Metal4, so each latch has the same clock on the same line.
* The bottom plates in the capacitor column keep 0.3 um between them, except
  between C2 (``ckb``) and C1 (``ck``): both plates are wider than 10 um and
  face each other over 12.2 um, so they keep the 0.6 um of M5.f.
* The cross-over tracks ``ip``, ``in``, ``qp`` and ``qn`` on Metal5 all run
  the same length between the two latches at a 1 um pitch, ordered vss,
  ``ip``, ``in``, vss, ``qp``, ``qn``, vss, so each has its complement on one
  side and a vss shield on the other. The band is centred on the input pair's
  gate channel, so the d and db risers are at most 2 um long.
* Each bias resistor hangs from its capacitor's line, so the long Metal3 down
  to the bias join is on ``vbias`` or ``pbias``.

Fingers under 0.3 um (the 0.15 um tail legs and the duty series devices) are
drawn with the generator's widened contact ends and a gate contact on each
finger, because a joined gate strap there comes within 0.145 um of the
contact metal. Devices split for matching or folding (M1..M8, M10, M20, M21,
M40, M41, M50 and M51) are merged back by LVS, each with the finger width and
count of the schematic.

The script checks two things before it writes the cell, and stops if either
fails: Metal1 of two rows that face each other across a channel must keep
0.18 um apart, and segments of different nets on one track level must not
overlap.

Wiring capacitance
------------------

``signoff extract signoff/div2.toml div2`` on commit 41aa029, capacitance
only. Each figure is the sum of the extracted capacitors that touch the net,
couplings counted in full. The whole cell carries ``div2.wiring_fF`` of
1425.9 fF (``signoff run signoff/div2.toml --only pex``, same commit).

================================== ======= =======
Net                                7e56500 41aa029
================================== ======= =======
``ckp``                            41.7    41.7
``ckn``                            41.0    41.0
``ip``                             55.1    41.1
``in``                             56.7    40.5
``qp``                             55.1    41.2
``qn``                             56.7    40.4
``ip`` to ``in``, ``qp`` to ``qn`` 5.0     5.0
``gate_track``, each latch         8.6     8.6
``gate_regen``, each latch         42.4    39.3
``pckb``, each latch               30.0    24.5
``phold``, each latch              11.2    8.3
``tail``, each latch               21.0    15.9
``regen``, each latch              43.4    41.3
================================== ======= =======

Of the 41 fF on an output, 9 to 10 fF is to vss and 11 to 12 fF to vdd (the
substrate, the n-well and the static tracks beside q and qb), 5 fF to the
complement, 5 to 6 fF to the duty legs' pull nodes between the series
fingers, and 3 to 5 fF to the tail.

Most of ``gate_regen`` sits in the generated leg cells themselves. Magic's
extraction of a lone eight-finger leg (0.15 by 1 um fingers, made by the same
generator call, not committed) gives 1.97 fF from its gates to the substrate,
so the 64 legs of a latch bring about 16 fF before any wire is drawn. The
duty series devices bring 5 to 10 fF to ``pckb`` the same way.

Extracted against schematic
---------------------------

``signoff sim signoff/div2.toml div2_range --corner tt`` on commit 41aa029
(extracted cell):

======================= ========= ========= ========= =========
Centre codes            schematic 9bab978   7e56500   41aa029
======================= ========= ========= ========= =========
I swing at 8.9 GHz (mV) 579       fails     100       215
I swing, 8.455 GHz (mV)           72        153       280
I swing at 6.6 GHz (mV) 840       292       393       459
======================= ========= ========= ========= =========

The first three columns are those of the earlier runs (schematic with
``--schematic``, and the extracted cells of 9bab978 and 7e56500). On 41aa029
the centre codes fail at 8.9 GHz (period error 2.2%) and at 8.455 GHz (1.4%,
swing 280 mV), and divide at 6.6 and 6.27 GHz. The all-zero and full-scale
codes divide at 8.455 GHz but not at 8.9 GHz, and the all-zero codes fail at
6.6 GHz (period error 4.0% on I). ``margin_pct`` is -100%.

At every corner
~~~~~~~~~~~~~~~

The divider's own figures on the extraction of the same GDS (commit 41aa029,
unchanged up to 1482771) against the schematic without wire loads (commit
0a199bf, ``--schematic``). Every run is ``signoff sim`` at one corner; the
extracted ``div2_gm_tb`` and the tt escape are runs of probe configurations
that froze that GDS, and the rest ran signoff/alcove.toml with the layout key
and signoff/div2.toml.

=========================================== ================= =====================
Figure (tt / ss / ff)                       schematic         extraction
=========================================== ================= =====================
``divider_range`` margin (%)                5 / 5 / 5         -100 / -100 / -100
highest division, all-zero codes (GHz)      9.345, the cap    8.455 / none / none
highest division, centre codes (GHz)        9.345, the cap    none / none / 8.9
highest division, full-scale codes (GHz)    9.345, the cap    8.455 / none / 9.345
lowest division, centre codes (GHz)         6.27, the cap     6.27 / none / 6.27
``div2_regeneration``, g_m,56 R_on,14       2.035 / 1.447 /   1.177 / 0.964 / 1.341
                                            2.500
``div2_balanced_escape`` (ns)               1.35 / 2.39 /     3.70 / none / 1.88
                                            1.09
``div2_wakeup`` (ns)                        15.5 / 20.0 /     15.7 / 28.0 / 13.6
                                            13.4
=========================================== ================= =====================

At tt, centre codes, ``div2_tb`` gives an I/Q error of -0.036 degrees on the
schematic and +0.049 degrees on the extraction, duty of I and Q of 50.02 and
50.01% against 49.93 and 49.85%, an I swing of 705 against 410 mV and a
current of 2.18 against 1.97 mA. The trim still spans +6.04 to -5.97 degrees
(schematic) and +6.32 to -6.05 degrees (extraction) from code 0 to 63, and the
duty of I 45.6 to 54.1% against 46.2 to 53.4%. ``div2_tb`` reads its size
probes from the schematic's devices, so on the extraction it stops after these
figures. ``div2_range_tb`` at slow-cold fails one check (the period error at
8.9 GHz is 1.07% with 151 mV of swing) and at fast-hot-low two (2.13% at 6.6 GHz, and no division at 8.9 GHz).

In the lock bench the extraction locked at tt (1291 CPU s against about 800 on
the schematic, because Magic writes every finger as a transistor: 737 in the
cell against 156). At ss the divider stopped dividing during the ten
transistor cycles, and at ff the wake-up run stopped on a singular matrix at a
node between two of the bias block's rppd segments. The loop's benches
therefore still simulate the schematic, and the extraction's failures stand
in ``signoff/pending``.

The cause is the wiring, not a fault of the drawing: the outputs carry about
41 fF, the clock inputs 41 fF and ``regen`` and ``gate_regen`` about 40 fF
each, where the schematic was sized with 2 to 3 fF. The output and regen
wiring slow the latch and keep an alternation of the I periods alive, and the
clock wiring takes about a quarter of the clock amplitude behind the tank's
145 ohm. A resize of the latch with this wiring modelled on the schematic
(doc/notes/div2.rst, Drawn cell) met the range at tt and ff but not at ss.

Sign-off
--------

``signoff run signoff/div2.toml --only drc,lvs,faults`` on commit 41aa029:
zero errors in the kit's KLayout deck, an LVS match with the schematic's port
order, and ``fault_layout`` caught by LVS. The row ``divider_range`` fails at
tt, ss and ff (see above) and stands in ``signoff/pending``.

Layout notes
------------

Wide plates facing each other
  The kit's KLayout deck takes Mn.e and Mn.f as the separation of each metal
  from its own wide parts in shielded mode, where a wide part's own edge
  shields it from a facing wide line, so it reports no error for two wide
  plates 0.3 um apart. ``layout/wide_space.drc``, which
  ``tests/test_layout_space.py`` runs on the GDS of ``make layout``, takes the
  space on each merged metal from Metal1 to Metal5 with the kit's rule values
  and finds no pair on the present drawing; it finds the two pairs of C2 and C1
  (0.3 um over 12.2 um, one in each latch) on the drawing of commit b7069df,
  where their plates stand 0.3 um apart. ``signoff/pending`` keeps the deck's gap as ``drc_wide_space``.

Via without a cut
  A via whose centre fell between two 5 nm grid points had its edges rounded
  apart to a 0.195 um square, in which Magic writes no cut, so R3 was open in
  the LVS of the first whole-latch probe. The script snaps every via centre
  before adding its half size.

Gate strap on 0.15 um fingers
  With the gates joined, the strap of a 0.15 um finger comes within 0.145 um
  of the contact metal (M1.b). Fingers under 0.3 um take one gate contact
  each and a Metal1 rise of their own to the gate track.

Small metal
  A track or riser that carries a single via fell under the minimum area of
  0.144 um2 (M2.d, M3.d). Tracks and risers are drawn at least 0.6 um long.

Duty trim bits
  The first probe of both latches matched everything but the pull nodes of
  the duty legs, because ``load_q`` takes the complement code
  (``trim_duty_i_b``) in the schematic and the layout had the true code on
  it. LVS showed the swap and the mapping was corrected.

Inverter supplies
  The vss supply of the inverter row first rose through the vdd pad of the
  same row, and then met the slave's ``load_qb0`` riser, shorting vdd or
  ``trim_duty_q0`` to vss. It leaves on Metal4 to the left of the row.

Output wiring of the first floorplans
  The first full extraction (commit c7e3b69) gave ``ip`` 92.8 fF and ``in``
  105.6 fF, because the risers sat at the latch edge and the qb tracks crossed
  the q half of the duty rows. Centred risers brought them to 75.6 and
  77.1 fF (commit 01409e8), and restacked capacitors, a Metal5 cross-over and
  minimum-width tracks to 55.1 and 56.7 fF (commit 7e56500). At that point
  ``divider_range`` still missed by -100% at tt (8.9 GHz swing 100 mV against
  579 mV in the schematic), because each latch was a 69 um column of rows
  with supply and shield tracks in every channel and a 45 um cross-over.

Facing leg rows
  The first compact floorplan put the leg 4 row and the row of legs 3 to fix
  face to face, with both rows centred. Their gate contacts landed on the
  shared gate_regen track a few tens of nanometres apart (M1.b, V1.b at
  y = 8.7 um). The leg rows now start at the axis, and spaces before each leg
  of the upper row put its gates on those below or at least 0.45 um from them.
  Fixed in commit 71bb29b.

Resistors over the trim row
  The shorter latch lowered the capacitor lines, so R1 hung down to y = -17 um
  and its head met an inverter drop (M3.b), which also shorted trim lines in
  LVS. Moving the inverter row right of the resistors then ran its vss drop
  into the ``pbias`` riser, shorting ``pbias`` to vss. The row now starts at
  x = 48 um. Fixed in commit 71bb29b.

Cross-over shields
  With tracks joined only to their nearest riser, the inner vss riser no
  longer reached the cross-over, and its via pads there were left floating
  (M3.d). The riser now reaches the three shield tracks. Fixed in commit
  71bb29b.

Output balance
  With the input pair's drains moved onto the channel of the cross-coupled
  gates (commit b2b46e9, first build), ``in`` carried 43.5 fF against 38.3 fF
  on ``ip``, 4.5 fF of it to vdd, because the loads' far track, next to the
  well tie, was qb. Giving that track to q balanced the outputs at 40.4 to
  41.2 fF (commit b2b46e9).

Capacitors nearer the latch
  Moving the capacitor column in by 7.5 um, with the resistors under it,
  changed no gate net by more than 0.4 fF, because each line still runs from
  its riser to its resistor. The column stays at 48 um (extraction of an
  uncommitted trial on commit b2b46e9).

Wire on the divider's nodes
  The extracted cell of commit 41aa029 still misses ``divider_range`` at tt
  with the outputs at 41 fF and ``gate_regen`` at 39 fF. The targets of about
  30 fF on each output and at most 20 fF on ``gate_regen`` were not reached in
  three recorded floorplans (commits 71bb29b, b2b46e9, 41aa029). The leg cells
  alone bring 16 fF to ``gate_regen``, so that target also needs fewer or
  shorter leg fingers in the schematic.
