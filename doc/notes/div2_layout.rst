Divide-by-two layout
====================

Floorplan
---------

The drawn cell ``div2`` (145.0 x 121.0 um) is written by ``layout/div2.tcl``,
which places the kit's own Magic device generators and draws every wire
itself. ``make layout`` runs it and ``layout/mark_gds.py`` adds the rppd
markers to the GDS that sign-off reads.

The master latch lies left of a vertical axis and the slave right of it. Both
are drawn by the same procedure in a local frame whose x is mirrored for the
master, so the slave is the master's exact mirror image, down to the order of
the source and drain contacts. Each latch is a block of device rows
(38 x 69 um) next to the axis, a column of the four rppd bias resistors, and
a column of the four MIM coupling capacitors on the outside. The bias block is
placed below the master and the row of 16 trim inverters below the slave,
with the trim lines between them and the latches.

Every row has its gate contacts on top. The source and drain contacts drop on
Metal1 to a channel of Metal2 tracks below the row, and the gates rise to a
channel of tracks above it. Metal3 risers join the tracks of one net across
rows. Tracks and risers are 0.2 um wide on a 0.54 um pitch, with their via
pads stretched along them. Metal4 carries the lines to the capacitors, the
supply rails and the trim lines, and Metal5 the clock lines and the
cross-over between the latches.

The capacitors are stacked so that each sits beside the rows it drives: C3
(``pckb``) at the top next to the loads and duty legs, then C4 (``phold``),
C2 (``gate_regen``) and C1 (``gate_track``) at the bottom next to the tails.

The rows of one latch, from the bottom:

============= ========================================== ======================
Row           Devices                                    Ties
============= ========================================== ======================
tail legs 1-4 M21..M33 switches beside M20..M32 legs     substrate below, above
clocked tails M10 in two halves either side of M9        substrate below, above
regeneration  M5, M6 as ABBA halves, a dummy at each end substrate below
input pair    M7, M8 as ABBA halves, a dummy at each end
loads         M1..M4 as ABCDDCBA, a dummy at each end    well below, above
duty legs 1-3 switch and leg pairs, q left, qb mirrored  well below, above
============= ========================================== ======================

Matching
--------

* The master and the slave are mirror images about the clock axis.
* M7/M8, M5/M6, M2/M3 and M1/M4 are common-centroid in one dimension, each
  device split into two mirrored halves, and the rows of M5/M6, M7/M8 and the
  loads end in dummies whose gate, source and drain sit on the rail.
* M10 is split into two halves on either side of M9, so the two clocked tails
  share one centre.
* The q and qb risers of each latch lie on its centre line, 2.4 um apart with
  a vss riser between them, and the d and db risers outside them. In every
  channel the q and qb tracks are drawn to the same length with a static track
  between them, and the track farther from the row goes to q in some channels
  and to qb in others, so both outputs carry the same contact wiring.
* The duty legs of q and qb share one track in each duty row, q on the left
  and qb mirrored on the right. The fixed qb leg is balanced by an empty space
  as wide as that leg and its switch on the q side, so the two halves still
  meet on the centre line.
* ``ckp`` and ``ckn`` run as two 2 um Metal5 lines above the latches. Each
  latch takes its complement clock (``ckb``) from the lower line into the
  joined bottom plate of C3, C4 and C2, and its own clock (``ck``) from the
  upper line down a strap on the outer edge into C1. The lines cross once on
  the axis, where ``ckn`` stays on Metal5 and ``ckp`` passes under it on
  Metal4, so each latch has the same clock on the same line. The dip adds
  0.7 fF to ``ckp``.
* The cross-over tracks ``ip``, ``in``, ``qp`` and ``qn`` on Metal5 all run
  the same length between the two latches at a 1 um pitch, ordered vss,
  ``ip``, ``in``, vss, ``qp``, ``qn``, vss, so each has its complement on one
  side and a vss shield on the other.
* Each bias resistor hangs from its capacitor's line, so the clocked gate
  nodes stay short and the long Metal3 down to the bias join is on ``vbias``
  or ``pbias``.

The sizes are those of the schematic. Fingers under 0.3 um (the 0.15 um
tail and duty legs) are drawn with the generator's widened contact ends and a
gate contact on each finger, because a joined gate strap there comes within
0.145 um of the contact metal. Devices split for matching (M1..M8, M10) and
the two halves of M20 are merged back by LVS.

Wiring capacitance
------------------

``signoff extract signoff/div2.toml div2`` on commit 7e56500, capacitance
only. Each figure is the sum of the extracted wiring capacitors that touch the
net, couplings counted in full. The whole cell carries ``div2.wiring_fF`` of
1411.8 fF (``signoff run signoff/div2.toml --only pex``, same commit).

================================== ======
Net                                fF
================================== ======
``ckp``                            41.7
``ckn``                            41.0
``ip``                             55.1
``in``                             56.7
``qp``                             55.1
``qn``                             56.7
``ip`` to ``in``, ``qp`` to ``qn`` 5.0
``ckp`` to ``ckn``                 15.5
``gate_track``, each latch         8.6
``gate_regen``, each latch         42.4
``pckb``, each latch               30.0
``phold``, each latch              11.2
================================== ======

The outputs carry ten times the 5 fF of wire that the schematic's C_L
assumed. Most of it is the channel tracks and the riser that join the input
pair, the regenerative pair, the loads and the 31 duty legs of each side, and
the 45 um cross-over. The wire on the gate nodes also takes a share of each
coupling capacitor's clock (``phold`` carries 11.2 fF against the 14 fF of
C4, and ``gate_regen`` 42.4 fF against the 183 fF of C2).

Extracted against schematic
---------------------------

The extracted cell has not yet been simulated. The figures of the range,
regeneration and wake-up benches on the extracted netlist belong here.

Sign-off
--------

``signoff run signoff/div2.toml --only drc,lvs,faults`` on commit 7e56500:
zero errors in the kit's KLayout deck, an LVS match with the schematic's port
order, and ``fault_layout`` caught by LVS. The row ``divider_range`` fails
(see the layout notes).

Layout notes
------------

Via without a cut
  A via whose centre fell between two 5 nm grid points had its edges rounded
  apart to a 0.195 um square, in which Magic writes no cut, so R3 was open in
  the LVS of the first whole-latch probe. The script now snaps every via
  centre before adding its half size.

Gate strap on 0.15 um fingers
  With the gates joined, the strap of a 0.15 um finger comes within 0.145 um
  of the contact metal (M1.b). Fingers under 0.3 um now take one gate contact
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
  ``trim_duty_q0`` to vss. It now leaves on Metal4 to the left of the row,
  which is placed 0.9 um clear of the last riser.

Output asymmetry
  The first full extraction (commit c7e3b69) gave ``ip`` 92.8 fF and ``in``
  105.6 fF with 41.7 fF between them, because the risers sat at the latch
  edge and the qb tracks crossed the q half of the duty rows to reach them.
  Centring the risers and separating and equalising the tracks brought them
  to 75.6 and 77.1 fF (commit 01409e8).

Wire on the divider's nodes
  ``signoff run signoff/div2.toml`` on commit 9bab978 gave ``divider_range``
  -100% at tt, ss and ff: the extracted cell divided at 6.6 GHz but not at
  8.455 or 8.9 GHz at any code set, where the schematic divides at 8.9 GHz
  (``signoff sim ... div2_range --corner tt --schematic``, same commit). That
  layout carried 75.6 to 77.2 fF on the outputs, 51 fF on ``gate_regen`` and
  15 fF on ``phold``. Three changes followed (commit 7e56500): the capacitors
  were restacked beside the rows they drive, the cross-over moved to Metal5 at
  twice the pitch, and tracks and risers went to minimum width. They gave the
  figures of the table above.

  The range deck then run at tt (``signoff sim signoff/div2.toml div2_range
  --corner tt``, the deck not yet committed) still misses, with a margin of
  -100%:

  ========================== =========== =========== ===========
  I swing at centre codes    schematic   9bab978     7e56500
  ========================== =========== =========== ===========
  8.9 GHz (mV)               579         fails       100
  8.455 GHz (mV)                         72          153
  6.6 GHz (mV)               840         292         393
  ========================== =========== =========== ===========

  At the first code set the extracted cell of 7e56500 fails at 6.6 GHz too
  (period error 3.6%). The schematic passes with a margin of 5%. The
  remaining gap needs the latch resized for the extracted loads, or a layout
  with much shorter output and gate wiring than these rows allow.
