Oscillator (vco)
================

The oscillator is a complementary cross-coupled LC oscillator at 7.68 GHz. An NMOS pair and a PMOS pair
(MN1, MN2, MP1, MP2) cancel the losses of a 0.6 nH differential coil. The pairs run from an NMOS tail (MB2)
at 150 times the current density of the 20 µA that ``ibias`` brings. Frequency is set coarsely by a 5-bit binary bank of
switched MIM capacitors and finely by a pair of MOS varactors on ``vtune``. Every device except the coil
model is a kit device, and all of them are in the leaf cell ``vco_core``. The block ``vco`` adds the coil and
the estimated wire loads on the tank nodes and on ``vtune``.

Ports
-----

=========================  =========  ==============================================================
Port                       Direction  Function
=========================  =========  ==============================================================
vtune                      in         fine tuning, frequency rises with vtune
band4 .. band0             in         band code, MSB first
outp, outn                 out        tank nodes, differential output to the divide-by-two
ibias                      in         20 µA from the bias block, sunk by the diode MB1
en                         in         high to run, low turns the tail, its gate driver and the varactor divider off
vdd, vss                   supply
=========================  =========  ==============================================================

Circuit
-------

Tail and enable
   ``ibias`` is sunk by the diode MB1 (1 µm by 0.26 µm). MM1 copies its 20 µA into the PMOS diode MPA, and
   MPB (8 times MPA) drives 160 µA into MBD, a diode of 8 times MB1, whose gate is the tail gate. The tail
   gate therefore sits at the same current density as MB1 but sees 1/(8 gm) instead of 1/gm. This is what
   lets it charge within a few nanoseconds at enable and recover within about a nanosecond from the start
   of the swing, which disturbs it through MB2. The gate carries MB7 (about 0.35 pF) besides the 0.45 pF
   (estimated) of MB2 itself. When ``en`` is low, MS1 opens the copy, MPOFF pulls ``pbias`` to vdd and MB4 pulls the
   tail gate to vss. MB1 stays on, so ``ibias`` is already at its level when ``en`` rises.

Common-mode step at enable
   With the tail off, the PMOS pair pulls both tank nodes up to about 1.05 V. In oscillation their mean
   is 0.6 V to 0.71 V, so the tank's common mode falls by about 0.35 V at enable. The step reaches the
   varactor gates through CV1 and CV2 and the bank nodes through the unit capacitors, and each of them
   returns through its bias resistors. Both bias networks are sized so that this return is over within
   about 4 ns of the start, because the frequency follows them.

Varactor
   Each tank node is coupled through 600 fF (CV1, CV2) to the gates of 46 NMOS devices of 1 µm by 0.2 µm
   (MV1, MV2, ``rfmode=1``) whose sources and drains are tied to ``vtune``. The gates are biased through
   1.05 kΩ (RV1, RV2) from ``vref``, which a divider of 166 µA (RV3, RV4) sets to 0.9 vdd (1.08 V at 1.2 V) so
   that the middle of the large-signal C-V curve falls at vtune = vdd/2. ``vref`` carries no capacitor of
   its own. The two gates' coupling capacitors hold it in common mode, and a capacitor there only slowed
   its return after the common-mode step. MB8 (16 µm) opens the divider's foot when ``en`` is low. Many
   small devices are used because the RF model adds a fixed 40 Ω gate resistance to every device, and
   ``m`` places those resistances in parallel.

Current through vtune
   The varactor conducts no DC from its gate to ``vtune`` beyond leakage, but its charge averaged over a
   cycle depends on the swing and on the mean gate level, because its C-V curve is not linear. The gates
   are AC-coupled, so when the swing builds up or ``vtune`` moves, the mean gate level is displaced and
   then returns to ``vref`` through RV1, RV2 and the divider. While it returns, the varactor's channel
   charge changes and the difference flows through ``vtune``, where the pump must supply it. The bias
   resistors and the divider are therefore sized for a short return (about 1 ns through RV1 and RV2, a
   few ns through the divider), not only for a small load on the tank.

Band bank
   Bit i switches 2^i unit capacitors of 3.8 µm by 3.8 µm (about 22 fF) on each side through one NMOS of
   2^i × 6 µm. An inverter per bit (4 µm PMOS, 2 µm NMOS) biases both switch terminals through a
   resistor to vdd when the switch is open, so the junctions are reverse biased and the off capacitance is
   small, and to vss when the switch is closed. The resistors are 10.3 kΩ for bits 0 to 2, 5.2 kΩ for bit 3
   and 2.7 kΩ for bit 4, so that the larger bits' nodes also settle within a few ns of the common-mode
   step at enable. Larger resistors on bit 4 would load the tank less, but with 10.3 kΩ and minimum-size
   inverters its nodes took about 9 ns to settle. Band code 0 has every switch open and gives the highest frequency. Each code step adds one
   unit capacitor pair and lowers the frequency by one band step.

Coil
   ``coil`` is a pi model with two 0.296 nH halves, each with 1.38 Ω in series, 15 fF of oxide and 300 Ω of
   substrate from each end to ``vss``, and 3 fF between the ends. The shunt parts are estimates. The
   centre tap ``ct`` is left open because the complementary pairs set the common mode.

Loads
   In the sign-off bench the tank drives the divide-by-two itself at its centre trim codes, with both
   ``cml_buf`` and their 150 fF mixer loads, the feedback ``cml_div2`` with ``cml2cmos``, the dummy
   ``cml_div2`` and the wire loads of the top level. ``cml2cmos`` holds 12 of the bench's roughly 420
   devices, so it stays in, and the TSPC dividers behind it are left out. ``vco_tb.sp`` still uses a 25 fF
   stand-in per side.
   The block adds 12 fF of wire load on each tank node and 5 fF on ``vtune``.

Resistor values
   The values are computed from the geometry as in the bias notes (section Resistor values), at the
   typical corner and 27 °C. The coil's four resistors are ideal elements of its pi model, not kit
   devices.

   ==============  =====  ============  =======  ==========  ==============================
   Resistor        Kind   w × l (µm)    Squares  Value (kΩ)  Function
   ==============  =====  ============  =======  ==========  ==============================
   RV1, RV2        rppd   0.5 × 1.8     3.6      1.054       varactor gate bias
   RV3             rppd   4 × 11        2.75     0.730       ``vref`` divider, top
   RV4             rppd   4 × 100       25       6.498       ``vref`` divider, bottom
   R01 to R22      rppd   0.5 × 20      40       10.30       bank bias, bits 0 to 2
   R31, R32        rppd   0.5 × 10      20       5.218       bank bias, bit 3
   R41, R42        rppd   0.5 × 5       10       2.679       bank bias, bit 4
   coil R1, R2     ideal                         0.00138     series loss of each half
   coil R3, R4     ideal                         0.300       substrate, each end
   ==============  =====  ============  =======  ==========  ==============================

Targets
-------

At every corner, over the window 0.3 V to vdd - 0.3 V:

* Kvco 300 MHz/V at vdd/2 in the band nearest 7.68 GHz, and a window average of at least 70 % of it.
* 32 bands with a mean step near 0.59 % at tt.
* Every band at least 2.3 mean steps wide, and adjacent bands overlapping by at least 30 % of the narrower
  band's range.
* The union of the bands reaches at least 2 % below and above 7.68 GHz.
* 3.5 mA of supply current at tt.

Benches
-------

``benches/vco.py`` is the sign-off bench. The oscillator takes its 20 µA from the ``bias`` block, whose
other outputs are sunk by the blocks above or, for the pump, the vtune monitor and the I/Q detector, by
diodes sized like their input devices. The oscillator has a supply source of its own, so ``current_ma`` is
its current alone.

The bench runs all 32 bands at the two edges of the window (0.3 V and vdd - 0.3 V) in one ngspice process,
with a 1.6 ns transient per point and a 2.6 ps maximum step. A differential current pulse of about 400 fC
starts each run. The frequency is averaged over whole periods from the time the swing first reaches 90 %
of its final peak (never before 0.7 ns), and the run fails if fewer than five periods remain. The table is
written to ``tuning.csv`` in the run folder, with vtune in volts across the header and one row of
frequencies in GHz per band code. The arithmetic is in ``alcove/tuning.py``. Band steps (the mean over
both edges) and band widths are taken as natural-log ratios. The margins and the overlap need only each
band's lowest and highest frequency in the window, and the edges give them only if every band tunes
monotonically. The held run below checks this in the reference band, whose frequencies at 0.3 V,
vdd/2 - 20 mV, vdd/2, vdd/2 + 20 mV and vdd - 0.3 V must rise in that order (``reference_monotonic`` = 1).
The other bands are not checked. The reference band is the band whose geometric mean of its two edges
lies nearest 7.68 GHz.

A second run holds the reference band at vdd/2 for 4 ns, steps ``vtune`` by +20 mV and then to -20 mV
(2.5 ns each), and then holds it at each edge of the window for 2.5 ns. From this run come Kvco at vdd/2
(from the two steps), the supply current at vdd/2 (``current_ma``), the average current drawn through
``vtune`` over the last 1.5 ns at vdd/2 and the last 1.2 ns of each other hold, and the charge each step
draws, net of that current, per volt (``vtune_cap_up_ff``, ``vtune_cap_down_ff``). Currents are averaged
over whole multiples of four tank periods, since the feedback divider draws from the tank at a quarter of
its frequency. The varactor peaks are the highest gate voltage against vss and against ``vtune`` over
every settled part of both runs. ``kvco_avg_ratio`` is the slope over the whole window in the reference
band against Kvco at vdd/2.

``benches/vco_tb.sp`` runs band 16 at vdd/2 with its 20 µA from the ``bias`` block, whose other outputs
go into diodes. The bias block runs from the start. ``vco_en`` rises at 0.5 ns through a 30 ps edge and
1 kΩ, and the tank starts from a noise current of 1.7 µA rms (the coil's thermal noise, 4kT/Rp with Rp
about 290 Ω, sampled every 20 ps from the run's fixed seed). The deck prints the time from the edge until
the differential swing first reaches 90 % of its peak at 39 to 41 ns (``start_ns``), the frequency over
20 periods from 10 ns and up to 40 ns after the edge and their difference (``drift_mhz``), the move of
the tail gate over the same time, the supply current, swing and tail voltage at 40 ns, the average
current drawn through ``vtune`` from 10 ns to 40 ns, the varactor peaks after 10 ns, and the supply
current with ``vco_en`` low.

``benches/coil_tb.sp`` prints the differential inductance and Q of the coil model at 7.68 GHz.

Results
-------

All figures come from the schematic (pre-layout, kit models, no extracted parasitics).

Sign-off bench in CI run 16 of the README (the ``signoff run`` of the clean clone of commit 6721832,
with the resized divide-by-two and its wiring targets as the tank's load), with the bias block and the
divider's real load, two points per band:

=========================  ======================  =======  =======  =======
Figure                     Target                  tt       ss       ff
=========================  ======================  =======  =======  =======
margin_low_pct             at least 2              13.72    13.93    13.99
margin_high_pct            at least 2              4.85     7.28     2.15
band_overlap_pct           at least 30             69.1     63.7     73.9
kvco_mid_mhz_per_v         300                     311.1    342.3    309.6
kvco_avg_ratio             at least 0.7            0.910    0.899    0.869
band_step_pct              0.59 at tt              0.562    0.644    0.487
band_width_steps           at least 2.3            3.21     2.84     3.76
f_min_ghz                                          6.626    6.610    6.605
f_max_ghz                                          8.053    8.239    7.845
current_ma                 3.5 at tt               3.61     2.91     4.20
reference_band                                     6        8        2
reference_monotonic        1                       1        1        1
vtune_current_ua           small against 0.3       0.83     1.23     0.47
vtune_current_max_ua       small against 0.3       3.68     2.49     5.16
vtune_cap_up_ff                                    308      308      336
vtune_cap_down_ff                                  287      270      328
varactor_peak_gc_v         at most 1.65            1.163    1.089    1.207
varactor_peak_gb_v         at most 1.65            1.513    1.432    1.583
swing_min_mv                                       393      290      439
run time (min)             about 8                 17.4     17.0     17.4
=========================  ======================  =======  =======  =======

The three rows hold at every corner. With the resized divider's larger clock devices and 30 fF of clock
wiring on the tank, the margin above 7.68 GHz at ff is 2.15% against its limit of 2%. Before that resize
(CI run 12) the margins were 12.24, 12.24 and 12.71% below and 7.46, 10.47 and 4.28% above. The run times
are those of CI run 16, in which other runs shared the machine (README, CPU time). The first round's sign-off
figures (three points a band, 2 ns points, a 32 ns held run, before the second round's changes to the
tail, the bank and the varactor bias) were margins of 12.07, 11.88 and 12.47 % below and 7.17, 10.29 and
4.14 % above, and overlaps of 72.0, 66.8 and 76.8 % at tt, ss and ff, in 17.7, 17.6 and 19.4 CPU minutes.
Kvco at vdd/2 is the local slope over ±20 mV in the reference band. The earlier figures (293, 313 and
295 MHz/V) were central differences over ±0.1 V with the 106 fF stand-in.

``vtune_current_ua`` is the current drawn at vdd/2 after 2.5 to 4 ns of hold, and ``vtune_current_max_ua``
is the largest of that and the currents at the window edges, taken 1.3 to 2.5 ns after vtune stepped by
0.3 V or more in 50 ps. With the shorter held run both are read earlier in the decay of the varactor
bias after the start and after the step, so they are larger than in the first round (0.089 µA and
0.99 µA at tt), and they do not show a steady current. The steady current was taken in the first round
from longer runs of a copy of ``vco_tb.sp`` (band 16, 106 fF loads per side, ideal 20 µA, the varactor's
drain, source and bulk brought out through 0 V sources), averaged over whole periods from 20 ns to 60 ns,
on the design before the second round's changes:

=========================  =======  =======  =======  =======
Corner, vtune              tt 0.6   ss 0.3   ff 0.3   ff 0.96
=========================  =======  =======  =======  =======
drawn through vtune (nA)   3.9      3.6      3.2      3.1
varactor bulk (nA)         -0.2     0.0      0.3      -0.3
=========================  =======  =======  =======  =======

``vco_tb.sp`` with the present design draws -0.06 to +0.07 µA through ``vtune`` averaged from 10 ns to
40 ns after ``vco_en`` (see below).

The vtune capacitance figures are the charge of a 20 mV step over 2.5 ns (up) and of the following
-40 mV step (down), per volt. Most of it is the varactor itself, seen at full value once the gates have
returned to ``vref``.

``benches/vco_tb.sp`` (band 16, vtune = vdd/2, bias block, start from ``vco_en``), run with
``signoff sim signoff/alcove.toml vco_tb --corner tt`` (and ``--corner ss``, ``--corner ff``), slow-cold
with ``--corner ss --at temp=-40`` and fast-hot-low with ``--corner ff --at temp=125 --at vdd=1.14``:

=========================  ==========  =======  =======  =======  =========  ==============
Figure                     Target      tt       ss       ff       slow-cold  fast-hot-low
=========================  ==========  =======  =======  =======  =========  ==============
start_ns                   about 10    4.64     6.15     3.72     8.75       4.37
drift_mhz (10 to 40 ns)    under 1     -0.54    -0.50    -0.22    +3.92      -0.28
gate_drift_mv                          +0.005   -0.011   -0.000   -0.335     +0.010
freq_mhz (at 40 ns)                    7571.3   7680.3   7435.6   7707.5     7504.1
current_ma                 3.5 at tt   3.60     2.91     4.19     2.88       3.57
swing_diff_mv                          1834     1531     1991     1686       1607
tail_mv                                254      235      295      174        311
vtune_current_ua                       -0.062   -0.024   -0.024   +0.067     -0.013
varactor_peak_gb_v         at most     1.445    1.342    1.508    1.397      1.332
                           1.65
varactor_peak_gc_v                     0.845    0.772    0.878    0.826      0.762
current_off_ua                         0.031    0.364    0.006    0.000      5.58
CPU time (s)                           61       63       61       64         69
=========================  ==========  =======  =======  =======  =========  ==============

The drift misses its aim at slow-cold. There the tail sits at 23 mV while the gate is charged, the swing
grows from the noise with a time constant of about 0.6 ns and reaches 90 % at 8.75 ns, so the window at
10 ns still holds the end of the start. In a run of the same deck with the waveforms written out, the
frequency moved by +0.9 MHz from 13 ns to 40 ns and by less than 0.3 MHz from 16 ns on. ``current_ma``
includes the gate driver's 180 µA and the varactor divider's 166 µA.

``benches/coil_tb.sp``: ``coil_l_nh`` = 0.600 and ``coil_q`` = 9.98.

Gate oxide
----------

The SG13G2 Process Specification (Rev. 1.2, section 2.1, NMOS) gives VGS ≤ 1.65 V at 125 °C for the
thin-oxide devices. The varactor's gate swings above vdd, so both its gate-to-channel (``vtune``) and its
gate-to-bulk (vss) voltage are held to that figure. The document states it for VGS only, and it is applied
here to gate-to-bulk as well. The highest settled gate-to-bulk peak is at ff at the upper edge of the
window. A 0.66 V step of vtune in 50 ps pushed the gate to 1.644 V at ff in the held run, which no
pump can do, so the bench takes the peaks over settled stretches only. In the second round the highest
settled peak was 1.590 V at ff. The crossings (slow-cold, fast-hot-low, passives against transistors)
have not been run with this bench. ``vco_tb.sp`` (band 16, vdd/2, 25 fF load) gave 1.397 V at slow-cold
and 1.332 V at fast-hot-low.

Open items
----------

* The varactor gates sit at 0.9 vdd and swing with the tank. The settled gate-to-bulk peak is under the
  1.65 V of the process specification at the three corners, but the crossings have not been run, and the
  kit's reliability rules beyond that figure have not been checked.
* Kvco at vdd/2 is 299.3 MHz/V at tt and 297.9 MHz/V at ff with the real load, against 300.
* The vtune current at the window edges in the sign-off bench is read 1.3 to 2.5 ns after a large step
  and is not settled. Only the longer runs of the quick deck show the steady current.
* The sign-off bench takes 9.9 to 10.2 CPU minutes a corner at the machine load of its runs (see Results),
  against about 8 aimed at. Its held run is shorter, so ``vtune_current_ua`` and the Kvco steps are read
  after less settling than before.
* Only the reference band is checked for monotonic tuning. The other bands are assumed to tune
  monotonically, which has not been checked with the real load.
* The drift after the start misses 1 MHz at slow-cold (+3.9 MHz from 10 ns, see Results).
* The start and drift figures come from ``vco_tb.sp`` with its 25 fF load, not the divider's real load.
* The supply current at tt in ``vco_tb.sp`` is 3.60 mA against 3.5 mA, of which 0.35 mA is the gate driver
  and the varactor divider.
* The tail is close to the edge of saturation (0.2 V to 0.32 V across it in oscillation), so the supply
  current follows the corner rather than the mirror alone.
* No phase noise run has been made.

Design failures
---------------

First sizing of the pairs
   NMOS 16 µm and PMOS 32 µm wide with a 175 µm tail. The operating point at tt left 17 mV across the tail,
   the current was 0.72 mA, and band 0 oscillated at 17.2 GHz in a sweep of five band codes at tt. The
   pairs could not carry 3.5 mA within 1.2 V, and their capacitance was far below the estimate. The pairs
   were widened to 96 µm and 256 µm, which also brought the frequency down to the band range.

Varactor quality
   A single ``rfmode=1`` NMOS of 10 µm by 0.5 µm with 10 fingers had a Q of 2 to 4.4 at 7.68 GHz in a C-V
   sweep at tt, because the RF model adds 40 Ω of gate resistance per device and the channel is long. Ten
   devices of 1 µm by 0.2 µm in parallel (``m=10``) gave a Q of 15 to 58 over the same sweep, so the
   varactor was built from such devices.

Frequency drift during the tuning transient
   The first tuning bench started from ``.ic`` values about vdd/2, which is below the real common mode.
   The step coupled into the varactor bias and the tail gate, and in band 2 at tt the frequency moved from
   8.388 GHz at 1 ns to 8.433 GHz at 14 ns. The start was changed to a kick that leaves the common mode
   alone, and the 340 fF MIM capacitor on the tail gate was replaced by the 2.3 pF MOS capacitor MB7.
   The drift between 2 ns and 14 ns fell to 6 MHz.

Bank switches too small
   With 2 µm of switch per unit capacitor, the differential swing in band 31 at ss was 0.92 V
   peak-to-peak. The switch resistance loaded the tank. With 6 µm per unit, the swing rose to 1.53 V
   and the unit capacitor was enlarged from 3.75 µm to 3.8 µm to keep the step.

C-V midpoint too low
   With ``vref`` at 0.83 vdd, the sign-off bench at tt gave a Kvco of 260 MHz/V at vdd/2 and 146 MHz/V at the
   upper edge, because the steepest part of the C-V curve sat near vtune = 0.45 V. The divider was changed
   to 0.9 vdd and the varactor to 46 devices, which gave 296 MHz/V at vdd/2.

Slow start at ss
   With the 6 fF capacitor kick, the sign-off bench failed at ss. In band 25 at vtune = 0.3 V, the swing
   took until 2.0 ns to settle, which left fewer than six periods in the 2.8 ns transient. The bench was
   changed to the differential current kick, and at ss every point of bands 0, 25 and 31 settled by 1.21 ns.

Current through vtune after the start
   A copy of ``vco_tb.sp`` at tt (band 16, vtune 0.6 V from a source, 106 fF loads, ideal 20 µA) with the
   varactor's drain, source and bulk brought out through 0 V sources was averaged over 20-period windows.
   The oscillator pushed 4.2 µA into vtune over the first 2.6 ns, then drew 185 nA, and tens of nA after
   5 ns. Over 27 ns the mean gate level fell from 1.0985 V to 1.0833 V and ``vref`` from 1.0932 V to
   1.0829 V, while the current through the gate resistor decayed from 2.4 µA to 0.18 µA, a time constant
   of about 15 ns. The varactor bulk carried under 45 nA. At ss with vtune at 0.3 V the drawn current was
   408 nA at 2.6 ns and still 43 nA at 27 ns. The cause is the AC-coupled gate bias. The swing displaces
   the mean gate level, which returned through 2.2 kΩ and a 20 µA divider of about 5 kΩ loaded by 0.94 pF
   and both gates, and the varactor's charge followed it through vtune. The gate resistors were cut to
   1 kΩ, the divider current raised to 83 µA and MB8 widened to 8 µm. In the same run the current through
   the gate resistor fell to 72 nA by 19 ns instead of 300 nA, and ``vref`` settled by 18 ns instead of
   still moving at 35 ns. The swing dropped by 1.5 %. Averaged over 20 ns to 60 ns the current drawn was
   under 4 nA at tt, ss and ff.

Slow start with the divider's load at ss
   The first sign-off run with the real load (``signoff sim signoff/alcove.toml vco --corner ss``, 2 ns per
   point, 100 fC kick) failed in band 22 at vtune 0.3 V, whose swing reached 90 % at 1.17 ns and left
   fewer than six periods. Bands 29 to 31 took up to 1.39 ns. With a 400 fC kick, band 31 at 0.3 V at ss
   settled at 0.71 ns instead of 1.46 ns, and its frequency from 1 ns was within 0.2 MHz of the later
   periods. The bench now kicks with 400 fC.

Cost of the bench with the real load
   The first run with the divider's load kept seven vtune points and took 400 CPU seconds for two bands at
   tt, about 3.4 s per nanosecond of transient against 0.67 s with the 106 fF stand-in. All 32 bands would
   have taken over half an hour. The table went to three points (both edges and vdd/2), which still give
   the margins and the overlap, and Kvco at vdd/2 comes from the held run.

Gate peak from the bench's own step
   The first held run at ff stepped vtune from 0.3 V to 0.96 V in 50 ps and pushed the varactor gate to
   1.644 V, against 1.568 V settled at the same point. The peaks are now taken over the settled stretches
   only.

Slow start at enable
   With the tail gate fed by the 20 µA through the pass device MB3 and decoupled by 2.3 pF, the first run of
   the new ``vco_tb.sp`` at tt (``vco_en`` edge, bias block) reached 90 % of the swing 39 ns after the edge,
   and the gate was still at 0.44 V of its 0.53 V at 40 ns. The gate needed about 1.2 pC from 20 µA. The
   tail gate is now driven at 160 µA by MPB into the diode MBD, and MB7 is 0.35 pF.

Frequency drift with a settled tail gate
   A copy of ``vco_tb.sp`` at tt with ``vco_en`` high from the operating point, so that only the start of
   the swing disturbed the old tail gate, drifted by +5.3 MHz from 10 ns to 40 ns while the gate fell by
   1.7 mV. 1 µA more into ``ibias`` raised the gate by 5.1 mV and lowered the frequency by 16.5 MHz, so
   about 3.2 MHz per mV of gate. The 20 µA diode alone recovered from the start too slowly (about 9 ns with
   2.8 pF). With the 6x driver and 0.6 pF the same deck drifted by 0.14 MHz at tt.

Drift from the common-mode step at enable
   With the driver in place, ``vco_tb`` at ss still drifted by +3.6 MHz from 10 ns to 40 ns with the gate
   steady to 0.03 mV. Waveforms of the same deck showed ``vref`` at 1010 mV at 10 ns against 1026 mV
   settled, the closed bit-4 bank node at -106 mV against 0 V and the open bit-3 node at 1088 mV against
   1140 mV, all recovering with time constants of 3.5 ns to 9 ns. The tank falls from about 1.05 V to
   0.71 V at enable, and the step reaches these nodes through CV1, CV2 and the bank capacitors. The
   minimum-size bank inverters let the ``off`` nodes themselves move by up to 67 mV. A first attempt halved
   the varactor divider's resistance and removed its capacitor alone, and the drift grew to +8.9 MHz,
   because the ``vref`` error had partly cancelled the bank's. The bank inverters were widened and the
   resistors of bits 3 and 4 cut to 5.2 kΩ and 2.7 kΩ, which left -5.7 MHz from ``vref`` alone, and with the
   divider change as well the drift at ss was -0.15 MHz. The swing in band 16 at ss fell by 0.5 % from the
   lower bank resistors.

Sign-off bench cost with three points
   With three vtune points, a 2 ns transient per point and a 32 ns held run, the bench took 17.7 to 19.4
   CPU minutes a corner with the real load. A first run with two points per band, 1.6 ns per point and an
   18 ns held run took 9.5 CPU minutes at tt (on the design with the 6x driver), 8 of them in the table,
   so the held run went to 14 ns and the points to 1.5 ns. At 1.5 ns the run at tt failed in band 15 at
   0.3 V with fewer than five periods after 0.7 ns. The first rising crossing can come up to a period
   after that time, and five periods at 6.72 GHz take 0.74 ns, so the points went back to 1.6 ns.
   A trial at tt with an 800 fC kick, periods from 0.5 ns and 1.4 ns points took 7.9 CPU minutes, but
   every frequency of its table lay 5.6 MHz to 10.9 MHz (0.10 % on average) below the table of the 1.6 ns
   points, so the swing and the bias had not settled in time, and the bench keeps 400 fC, 0.7 ns and
   1.6 ns.
