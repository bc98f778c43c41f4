Divide-by-two layout
====================

Floorplan
---------

The drawn cell ``div2`` (139.4 x 121.0 um) is written by ``layout/div2.tcl``,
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
rows, and Metal4 carries the lines to the capacitors, the cross-over between
the latches, the supply rails and the trim lines.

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
  latch takes its own clock (``ck``) from the lower line into C1 and its
  complement (``ckb``) from the upper line into the joined bottom plate of C4,
  C2 and C3. The lines cross once on the axis, where ``ckp`` stays on Metal5
  and ``ckn`` passes under it on Metal4, so each latch has its own clock on
  the lower line. The dip adds 0.7 fF to ``ckn``.
* The cross-over tracks ``ip``, ``in``, ``qp`` and ``qn`` on Metal4 all run
  the same length between the two latches, ordered vss, ``ip``, ``in``, vss,
  ``qp``, ``qn``, vss, so each has its complement on one side and a vss shield
  on the other.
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

``signoff extract signoff/div2.toml div2`` on commit 03ceaf9, capacitance
only. Each figure is the sum of the extracted wiring capacitors that touch the
net, couplings counted in full. The whole cell carries ``div2.wiring_fF`` of
1642.8 fF (``signoff run signoff/div2.toml --only pex``, same commit).

====================================== ======
Net                                    fF
====================================== ======
``ckp``                                32.0
``ckn``                                32.7
``ip``                                 75.6
``in``                                 77.1
``qp``                                 75.3
``qn``                                 77.2
``ip`` to ``in``, ``qp`` to ``qn``     9.3
``ckp`` to ``ckn``                     8.9
``gate_track``, each latch             15.5
``gate_regen``, each latch             51.0
``pckb``, each latch                   37.9
``phold``, each latch                  15.0
====================================== ======

The outputs carry far more wire than the 5 fF that the schematic's C_L
assumed. Most of it is the channel tracks and risers that join the input pair,
the regenerative pair, the loads and the 31 duty legs of each side, and the
45 um cross-over. The wire on the gate nodes also takes a share of each
coupling capacitor's clock (``phold`` has 15 fF against the 14 fF of C4).

Extracted against schematic
---------------------------

The extracted cell has not yet been simulated. The figures of the range,
regeneration and wake-up benches on the extracted netlist belong here.

Sign-off
--------

``signoff run signoff/div2.toml --only drc,lvs,faults`` on commit 03ceaf9:
zero errors in the kit's KLayout deck, an LVS match with the schematic's port
order, and ``fault_layout`` caught by LVS. The row ``divider_range`` was not
run.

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
  Centring the risers, separating and equalising the tracks brought the
  figures above.
