Oscillator (vco)
================

The oscillator is a complementary cross-coupled LC oscillator at 7.68 GHz. An NMOS pair and a PMOS pair
(MN1, MN2, MP1, MP2) cancel the losses of a 0.6 nH differential coil. The pairs run from an NMOS tail (MB2)
that mirrors the 20 µA of ``ibias`` at a ratio of 150. Frequency is set coarsely by a 5-bit binary bank of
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
en                         in         high to run, low turns the tail, the varactor divider and the swing off
vdd, vss                   supply
=========================  =========  ==============================================================

Circuit
-------

Tail and enable
   ``ibias`` is sunk by the diode MB1 and reaches the tail gate through the pass device MB3. When ``en`` is
   low, MB4 pulls the tail gate to vss and MB8 (8 µm, so that the divider's 83 µA drops little across it)
   opens the foot of the varactor divider. The tail gate
   carries a MOS decoupling capacitor (MB7, 2.3 pF at 0.534 V). It must be large because the start-up of
   the swing on the tail node disturbs the gate through MB2. With 340 fF on the gate, the gate took
   several nanoseconds to recover and the frequency drifted by tens of MHz.

Varactor
   Each tank node is coupled through 600 fF (CV1, CV2) to the gates of 46 NMOS devices of 1 µm by 0.2 µm
   (MV1, MV2, ``rfmode=1``) whose sources and drains are tied to ``vtune``. The gates are biased through
   1 kΩ (RV1, RV2) from ``vref``, which a divider of 83 µA (RV3, RV4) sets to 0.9 vdd (1.08 V at 1.2 V) so
   that the middle of the large-signal C-V curve falls at vtune = vdd/2. Many small devices are used
   because the RF model adds a fixed 40 Ω gate resistance to every device, and ``m`` places those
   resistances in parallel.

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
   2^i × 6 µm. An inverter per bit biases both switch terminals through 10 kΩ to vdd when the switch is
   open, so the junctions are reverse biased and the off capacitance is small, and to vss when the switch
   is closed. Band code 0 has every switch open and gives the highest frequency. Each code step adds one
   unit capacitor pair and lowers the frequency by one band step.

Coil
   ``coil`` is a pi model with two 0.296 nH halves, each with 1.38 Ω in series, 15 fF of oxide and 300 Ω of
   substrate from each end to ``vss``, and 3 fF between the ends. The shunt parts are estimates. The
   centre tap ``ct`` is left open because the complementary pairs set the common mode.

Loads
   In the sign-off bench the tank drives the divide-by-two itself at its centre trim codes, with both
   ``cml_buf`` and their 150 fF mixer loads, the feedback ``cml_div2`` with ``cml2cmos``, the dummy
   ``cml_div2`` and the wire loads of the top level. ``vco_tb.sp`` still uses a 25 fF stand-in per side.
   The block adds 12 fF of wire load on each tank node and 5 fF on ``vtune``.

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

The bench runs all 32 bands at three vtune points (0.3 V, vdd/2 and vdd - 0.3 V) in one ngspice process,
with a 2 ns transient per point and a 2.6 ps maximum step. A differential current pulse of about 400 fC
starts each run. The frequency is averaged over whole periods from the time the swing first reaches 90 %
of its final peak (never before 1 ns), and the run fails if fewer than six periods remain. The table is
written to ``tuning.csv`` in the run folder, with vtune in volts across the header and one row of
frequencies in GHz per band code. The arithmetic is in ``alcove/tuning.py``. Band steps and band widths
are taken as natural-log ratios. The margins and the overlap need only each band's lowest and highest
frequency in the window, which the two edges give because every band tunes monotonically.

A second run holds the reference band (the band nearest 7.68 GHz at vdd/2) at vdd/2 for 12 ns, steps
``vtune`` by +20 mV and then to -20 mV (4 ns each), and then holds it at each edge of the window for 6 ns.
From this run come Kvco at vdd/2 (from the two steps), the average current drawn through ``vtune`` over
the last 4 ns at vdd/2 and the last 2 ns at each edge, and the charge each step draws, net of that
current, per volt (``vtune_cap_up_ff``, ``vtune_cap_down_ff``). Currents are averaged over whole multiples
of four tank periods, since the feedback divider draws from the tank at a quarter of its frequency. The
varactor peaks are the highest gate voltage against vss and against ``vtune`` over every settled part of
both runs. ``kvco_avg_ratio`` is the slope over the whole window in the reference band against Kvco at
vdd/2.

``benches/vco_tb.sp`` runs band 16 at vdd/2 for 10 ns with an ideal 20 µA bias, started by a 20 ps edge
through a 6 fF kit capacitor. It prints the frequency over 20 periods after 3 ns, the supply current, the
differential swing, the time the swing takes to reach 90 % of its final peak, the average current drawn
through ``vtune`` over 24 periods from 6 ns, the varactor peaks, and the supply current with ``en`` low.

``benches/coil_tb.sp`` prints the differential inductance and Q of the coil model at 7.68 GHz.

Results
-------

All figures come from the schematic (pre-layout, kit models, no extracted parasitics).

Sign-off bench, ``signoff sim signoff/alcove.toml vco`` at each corner, with the 106 fF loads:

=========================  ======================  =======  =======  =======
Figure                     Target                  tt       ss       ff
=========================  ======================  =======  =======  =======
margin_low_pct             at least 2              12.18    12.45    12.11
margin_high_pct            at least 2              6.64     8.70     4.41
band_overlap_pct           at least 30             70.6     64.5     75.5
kvco_mid_mhz_per_v         300                     293.3    313.0    294.8
kvco_low_edge_mhz_per_v                            231.9    257.9    173.4
kvco_high_edge_mhz_per_v                           209.1    221.3    209.2
kvco_avg_ratio             at least 0.7            0.896    0.899    0.856
band_step_pct              0.59 at tt              0.565    0.638    0.493
band_width_steps           at least 2.3            3.12     2.70     3.68
f_min_ghz                                          6.745    6.724    6.750
f_max_ghz                                          8.190    8.348    8.018
current_ma                 3.5 at tt               3.29     2.96     3.47
=========================  ======================  =======  =======  =======

The divider's load moves the bank down by about 3% from the plan's 7.0 to 8.4 GHz at tt, and 7.68 GHz
stays inside with the margins above. The same bench with the earlier 25 fF stand-in gave:

=========================  ======================  =======  =======  =======
Figure                     Target                  tt       ss       ff
=========================  ======================  =======  =======  =======
margin_low_pct             at least 2              10.33    10.35    10.49
margin_high_pct            at least 2              9.88     12.58    7.08
band_overlap_pct           at least 30             70.4     64.2     75.6
kvco_mid_mhz_per_v         300                     297.4    317.8    299.7
kvco_low_edge_mhz_per_v                            236.0    254.7    177.7
kvco_high_edge_mhz_per_v                           208.2    220.2    208.3
kvco_avg_ratio             at least 0.7            0.894    0.892    0.854
band_step_pct              0.59 at tt              0.591    0.672    0.513
band_width_steps           at least 2.3            3.09     2.70     3.67
f_min_ghz                                          6.887    6.885    6.874
f_max_ghz                                          8.439    8.646    8.224
current_ma                 3.5 at tt               3.30     3.01     3.47
=========================  ======================  =======  =======  =======

``benches/vco_tb.sp`` (band 16, vtune = vdd/2):

=========================  =======  =======  =======
Figure                     tt       ss       ff
=========================  =======  =======  =======
freq_mhz                   7536.9   7612.7   7448.7
current_ma                 3.33     3.02     3.52
swing_diff_mv              1898     1716     1946
startup_ps                 1071     1586     947
tail_mv                    240      198      313
varactor_gate_max_mv       1470     1397     1508
current_off_ua             0.03     0.35     0.005
=========================  =======  =======  =======

``tail_mv`` is the mean voltage across the tail and ``varactor_gate_max_mv`` the peak on the gate of MV1,
both over 3 ns to 6 ns.

``benches/coil_tb.sp``: ``coil_l_nh`` = 0.600 and ``coil_q`` = 9.98.

Open items
----------

* The varactor gates sit at 0.9 vdd and swing with the tank, so they reach about 0.25 V above vdd
  (1.47 V at tt). Gate oxide stress has not been checked against the kit's reliability rules.
* The tail is close to the edge of saturation (0.2 V to 0.31 V across it in oscillation), so the supply
  current follows the corner rather than the mirror alone.
* The sign-off bench loads the tank with a capacitor equal to the divider's small-signal input, not with
  the divider itself, to keep its run short. The lock bench runs the oscillator with the real divider.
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
