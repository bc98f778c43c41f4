I/Q detector
============

The I/Q detector (``iqdet``) reads the four 3.84 GHz outputs of the two CML
buffers at the mixer load and returns one bit per cycle of the 60 MHz logic
clock. The trim logic uses the bit to set the I/Q spacing and the duty cycle of
each output. The analog stages are CML stages with ``rppd`` loads, and their
tails are mirrored from the 20 uA on ``ibias``.

Signal path
-----------

The four outputs first meet the swap network (``iqdet_swap``), eight
transmission gates that route I and Q into two sense paths, A and B. With
``swap`` low, path A carries I and path B carries Q. With ``swap`` high, path A
carries the inverted Q and path B carries I, so the ideal detector output
changes sign while the offset and the skew of everything behind the switches
keep theirs. The mean of the two trip codes therefore cancels them.

Each path has one sense buffer (``iqdet_sense``) that feeds two drivers built
alike. One driver (``iqdet_sense``) switches the quad of a Gilbert core, and the
other (``iqdet_shift``) switches a lower pair through a shared 1.56 kohm resistor
that lowers its level by 250 mV. The phase detector (``iqdet_gilbert``) has two
cores on one pair of 5 kohm loads: the first core has path A on its quad and
path B on its lower pair, the second has them the other way round. The
difference between the delay of the quad port and that of the lower port
therefore appears with opposite signs in the two cores and cancels in the sum.

The duty sensors (``iqdet_duty``) are differential pairs on the sense buffer
outputs of each path. The multiplier and both duty sensors average their outputs
in two RC sections (75 fF across the loads, then 5 kohm and 150 fF per side).
The selection network (``iqdet_select``) connects one of these outputs to a
StrongARM comparator (``iqdet_comp``), whose result is held in a NOR latch and
buffered onto ``out``.

The resistor values below are computed from the geometry as in the bias notes
(section Resistor values), at the typical corner and 27 °C. The swap, select,
comparator and bias cells contain no resistors.

===================  =====  ============  =======  ============  =======================
Resistor             Kind   w × l (um)    Squares  Value (kohm)  Function
===================  =====  ============  =======  ============  =======================
sense R1, R2         rppd   1 × 9.4       9.4      2.485         loads
shift R1, R2         rppd   1 × 9.4       9.4      2.485         loads
shift R3             rppd   2 × 11.8      5.9      1.560         shared level shift
gilbert R1, R2       rppd   0.5 × 9.6     19.2     5.015         loads of both cores
gilbert R3, R4       rppd   0.5 × 9.6     19.2     5.015         second RC section
duty R1, R2          rppd   0.5 × 9.6     19.2     5.015         loads
duty R3, R4          rppd   0.5 × 9.6     19.2     5.015         second RC section
===================  =====  ============  =======  ============  =======================

Ports
-----

=========== ========= ==================================================
Port        Direction Function
=========== ========= ==================================================
ip, in      in        I output of the CML buffer, at the mixer load
qp, qn      in        Q output of the CML buffer, at the mixer load
swap        in        exchanges the paths of I and Q and inverts Q
sel1, sel0  in        selects the compared quantity
clk         in        60 MHz logic clock, decision on the rising edge
out         out       decision, static CMOS level
ibias       in        20 uA from the bias block, sunk to vss
en          in        enable, low turns every current off
vdd, vss    supply
=========== ========= ==================================================

Decisions
---------

``out`` goes high on the rising edge of ``clk`` when the selected quantity is
positive in the sense given below, and it holds until the next rising edge. The
bench reads it 1 ns after the edge, so the logic samples it on the following
rising edge. A change of a trim code must be followed by one idle clock period
before a decision is used, because the bench decides 10 ns after the outputs
start from a balanced state and shorter waits were not simulated.

==== ==== ======================================================
sel  swap ``out`` high when
==== ==== ======================================================
00   0    Q lags I by more than 90 degrees
00   1    Q lags I by less than 90 degrees
01   0, 1 the duty cycle of I is above 50%
10   0, 1 the duty cycle of Q is above 50%
11   0, 1 as for 00
==== ==== ======================================================

For the phase the sign flips with ``swap``, and the spacing is trimmed to the
mean of the two trip codes. For the duty cycle the selection network takes the
sensor of the path that carries the selected output and crosses its lines when
that path carries it inverted, so the meaning of ``out`` does not depend on
``swap``.

While ``en`` is low the tails, the comparator clock and the bias diode are off,
and both set inputs of the latch are held high, so ``out`` is low. The swap
switches keep following ``swap``.

Load on the outputs
-------------------

Every output drives exactly two switches and nothing else of the detector. In
each state one switch is on and leads to the gate of a sense buffer, and the
other is off and leads to the gate of the other path, which another output
drives at that time.

====== ============================== ==============================
Output ``swap`` low                   ``swap`` high
====== ============================== ==============================
ip     on to ap, off to bp (qp)       on to bp, off to ap (qn)
in     on to an, off to bn (qn)       on to bn, off to an (qp)
qp     on to bp, off to an (in)       on to an, off to bp (ip)
qn     on to bn, off to ap (ip)       on to ap, off to bn (in)
====== ============================== ==============================

The signal named in parentheses is the one on the far side of the off switch.
It is in quadrature with the output and changes polarity with ``swap``, which
is the only difference between the two states. The bench measures the charge
each output delivers over its own edge and divides it by the voltage step. The
largest change between the two states is ``load_change_ff`` in the results.

Disabling the detector does change the load slightly. With the tails off the
input devices of the sense buffers lose their channel charge, and the load of
every output changes by ``load_change_off_ff``. The change is the same on all
four outputs, so it moves the phase of I and Q together. The load is still not
fully independent of ``en`` as it should be.

Results
-------

All figures come from the schematic, ``benches/iqdet_tb.sp``, at the corner
named in each column. The spacing error is the error of the I-to-Q spacing at
the sources, the decision error is the mean of the trip points of the two
``swap`` states, and the current is the mean over one clock period with
``en`` high. The 20 uA of ``ibias`` is not included.

=========================================== ======== ======== ========
Figure                                      tt       ss       ff
=========================================== ======== ======== ========
``vdet_mv``, swap 0, -2 degrees             -5.67    -4.37    -6.01
``vdet_mv``, swap 0, 0 degrees              -0.20    -0.33    -0.09
``vdet_mv``, swap 0, +2 degrees             +5.26    +3.71    +5.83
``decision``, swap 0, -2, 0, +2 degrees     0 0 1    0 0 1    0 0 1
``vdet_mv``, swap 1, -2 degrees             +5.66    +4.35    +6.01
``vdet_mv``, swap 1, 0 degrees              +0.20    +0.33    +0.09
``vdet_mv``, swap 1, +2 degrees             -5.25    -3.69    -5.82
``decision``, swap 1, -2, 0, +2 degrees     1 1 0    1 1 0    1 1 0
``gain_mv_per_deg``, swap 0                 2.73     2.02     2.96
``gain_mv_per_deg``, swap 1                 -2.73    -2.01    -2.96
``offset_deg``, swap 0                      0.074    0.163    0.032
``offset_deg``, swap 1                      0.075    0.164    0.032
``decision_error_deg`` (target below 0.2)   0.074    0.164    0.032
``vduty_mv``, duty of I 48%                 -11.9    -13.9    -10.6
``vduty_mv``, duty of I 50%                 0.24     0.44     0.11
``vduty_mv``, duty of I 52%                 12.4     14.8     10.9
``decision``, duty of I 48, 50, 52%         0 0 1    0 1 1    0 0 1
``duty_gain_mv_per_pct``                    6.06     7.17     5.37
``input_ff`` per output                     7.45     5.97     8.84
``load_change_ff`` between swap states      0.0013   0.0015   0.0015
``load_change_off_ff`` with en low          0.16     0.37     0.32
``current_ma`` (budget 1.3)                 1.07     1.00     1.15
``off_current_ua``                          0.025    0.31     0.006
``failures``                                0        1        0
=========================================== ======== ======== ========

The offset is taken where the averaged output crosses zero, found from its
value at 0 degrees and the slope between -2 and +2 degrees. The bench then checks
that the decision flips between 0.05 degrees below and above that point. The
check failed for swap high at ss, so the comparator trips more than 0.05
degrees (0.1 mV) away from the zero of the averaged output there, and the ss
offset of that state is the analog figure only. At tt the comparator decided
low at +0.24 mV in the duty cycle run at 50%, another sign that its trip point
moves by a few tenths of a millivolt. Only ``sel`` 00 and 01 were simulated,
and the duty cycle only with ``swap`` low.

The decision error does not cancel because the trip points of the two states
lie on the same side of zero. Probe decks at tt with the averaging capacitors
removed (not kept in the tree) measured the spacing at the detector pins at
90.0001 degrees in both states, and halving the time step changed the residual
by about 10%, so the residual comes from the detector itself. Its cause has
not been found.

Noise was not simulated. The 150 fF on each side of the comparator input gives
sqrt(2kT/150 fF) = 0.23 mV rms, which is 0.084 degrees at 2.73 mV per degree.
The comparator adds its own noise, so the logic should take the majority of
several decisions at each code near the trip point.

Design notes
------------

Single Gilbert core
   The first detector had one Gilbert core with I on the quad and Q on the lower
   pair. The deck ``iqdet_tb.sp`` at tt gave 83.6 mV at 0 degrees and 2.4 mV per
   degree, a trip point about 35 degrees from quadrature in each ``swap``
   state. The lower port reaches the output through the source nodes of the
   quad, so the two ports have different delays. ``swap`` cancels such an
   offset only if both trip points lie inside the trim range. Two cores with
   exchanged ports on shared loads now cancel it inside the detector.

Cores driven at different times
   In the first dual-core version the quads were driven by the sense buffers and
   the lower pairs by the level-shift stages one stage later. The same deck at
   tt gave 1.3 mV per degree with 2 um multiplier devices and 0.077 mV per
   degree with 4 um devices. The two cores saw the timing difference with
   opposite signs, and their slopes cancelled as it approached a quarter
   period. A second driver of the same delay as the level-shift stage now feeds
   the quads, and the gain is 2.73 mV per degree at tt.

Latch hysteresis
   The comparator first drove a NAND latch directly. The same deck at tt decided
   high at -2.7 mV. The capacitance of a NAND input depends on the state of its
   other input, so the latch state loaded the two comparator nodes differently.
   Each node now drives one input of a NAND whose other input is ``en``.

Current while disabled
   The same deck at tt reported 53.6 uA with ``en`` low. The operating point put
   the latch at its symmetric point with both outputs near 0.6 V, and a
   ``.nodeset`` on the latch did not hold. Low ``en`` now forces both set inputs
   high, and the bench starts enabled runs with an ``.ic`` on the latch. The
   current with ``en`` low is 0.025 uA at tt.

Slow averaging
   With 3 ns in each RC section the slowest pole came out near 4 ns in a probe
   deck at tt, because the second section loads the first. The loads were
   lowered to 5 kohm with twice the tail current, so the full scale stays at
   400 mV and the sections are 0.75 ns each.
