Bias and vtune monitor (bias, vtmon)
====================================

Bias
----

``bias`` is a threshold-referenced current source. The gate of M3 (``x``) sits at the Vgs of M3 and
drives the rppd resistor R1. The follower M4 carries the current of R1 up to the PMOS diode M6, and
the gate line ``b`` of M6 sets the current of M5, which feeds M3, and of the ten outputs M7 to M16.
The loop settles where the current of R1 equals the current of M3, so the reference current is
Vgs(M3)/R1. Every output is a single PMOS of 16 µm by 2 µm and sources the reference current into
the diode of one block.

The pump current is 12.5 times the reference, and the loop filter resistor is also rppd (2 µm by
71.86 µm against 1 µm by 91 µm for R1). The product Icp·R_lpf is therefore 12.5·Vgs(M3)·R_lpf/R1, in which the
sheet resistance cancels and only Vgs(M3) varies. The size of M3 (1.4 µm by 0.5 µm) was taken from
a sweep of M3 over sixteen sizes at the three corners as the one with the smallest spread of the
product. R1 (23.4 kΩ) places the middle of that spread on the target of 2.325 V (250 µA times
9.3 kΩ). As a result the outputs give 20.5 to 20.6 µA at tt instead of 20 µA.

Start-up
   While ``x`` is low, the weak pull-up M19 holds ``start`` high and M18 draws a small current out
   of ``b``, which turns the PMOS devices on. Once ``x`` rises, M20 pulls ``start`` to vss and M18
   turns off. M18 is kept weak because a strong pull-down on ``b`` holds M4 in triode and locks the
   loop in a second state.

Enable
   When ``en`` is low, M22 lifts ``b`` to vdd, M23 grounds the gate of M4 and M21 holds ``start``
   low, so no current flows except in the ``vmid`` divider. Every output then sources only
   leakage.

vmid
   R2 and R3 are equal rppd resistors of 152 kΩ from vdd to vss, decoupled by the MIM
   capacitor C1. ``vmid`` feeds gates only, so it is not buffered. The divider stays on while
   ``en`` is low.

Ports
~~~~~

==========================  =========  =====================================================
Port                        Direction  Function
==========================  =========  =====================================================
en                          in         high to run, low turns the reference and outputs off
ibias_cp .. ibias_iqdet     out        20 µA sourced into the diode of each block
vmid                        out        vdd/2 for the pump preset and the vtune monitor
vdd, vss                    supply
==========================  =========  =====================================================

Results
~~~~~~~

Figures from ``benches/bias_tb.sp`` on the schematic. Each output sinks into a diode of the size its
block uses (2 µm by 1 µm for cp and vtmon, 1 µm by 0.26 µm for vco, 2 µm by 0.13 µm for div2,
1 µm by 0.13 µm for the CML blocks and cml2cmos, 2 µm by 0.5 µm for iqdet). The compliance figure is
the change of one output current between 0.4 V and 0.7 V on the output. Start-up is checked with a
1 µs and a 100 µs supply ramp and with ``en`` raised on a steady supply.

======================================  =======  =======  =======
Figure                                  tt       ss       ff
======================================  =======  =======  =======
output current, min (µA)                20.48    17.81    21.66
output current, max (µA)                20.59    17.90    21.79
Icp·R_lpf (V), target 2.325 ±5%         2.389    2.326    2.258
Icp·R_lpf from target (%)               +2.8     +0.1     -2.9
compliance, 0.4 V to 0.7 V (%)          1.20     1.26     1.19
vmid (V)                                0.600    0.570    0.630
supply current (µA)                     250.5    214.5    266.2
supply current, disabled (µA)           3.94     3.38     4.64
90% current, 1 µs ramp from 0 (µs)      0.90     0.96     0.80
start-up                                pass     pass     pass
======================================  =======  =======  =======

Distance from the plan
~~~~~~~~~~~~~~~~~~~~~~

The plan calls for a current-mode bandgap. The Vgs/R1 reference meets ±5% at the three corners only
because each of them pairs slow devices with heat and fast devices with cold, which move Vgs in
opposite directions. The same bench run with the temperature changed gives the figures below. Typical
devices at -40 °C and fast devices at 125 °C fall outside the limit.

====================  =========  ===========
Process, temperature  Icp·R_lpf  From target
====================  =========  ===========
tt, -40 °C            2.469 V    +6.2%
tt, 125 °C            2.266 V    -2.5%
ss, -40 °C            2.347 V    +0.9%
ff, 125 °C            2.038 V    -12.4%
====================  =========  ===========

Vtune monitor
-------------

``vtmon`` holds two continuous-time comparators with internal positive feedback. In each, the input
pair works into diode loads in parallel with a cross-coupled pair that is wider than the diodes, and
the ratio of the two sets the hysteresis. The load currents are mirrored into a single-ended output
stage and then into static CMOS gates of the kit inverter size. ``hi`` is high above the upper
threshold and ``lo`` is high below the lower one.

Thresholds
   An rppd ladder of 146.4, 48.9, 48.9 and 146.4 kΩ (3:1:1:3 within 0.2%) from vdd to vss sets ``ref_hi`` at 5/8 vdd and
   ``ref_lo`` at 3/8 vdd, which is vmid ± vdd/8 (±150 mV at 1.2 V). ``vmid`` is also an rppd ratio
   of vdd, so the thresholds follow it without a connection, and the high-impedance ``vmid`` node
   sees neither the ladder current nor the switching of the comparators. The offset from vmid scales
   with the supply, which gives ±142.5 mV at 1.14 V and ±157.5 mV at 1.26 V before the comparator
   offsets. Mismatch offsets were not simulated. Note that a change of ``vmid`` in the bias block
   does not move these thresholds.

Comparators
   The upper comparator (M10 to M25) has an NMOS pair because it decides near 0.75 V, and the lower
   one (M26 to M39) has a PMOS pair because it decides near 0.45 V. Both tails are mirrored from the
   diode M3 at a W/L ratio of 1/10. The loads are in weak inversion, where the hysteresis depends on the
   width ratio and the thermal voltage. The ratio is 1.43 for the PMOS loads and 1.3 for the NMOS
   loads, which gives about 20 mV for both at tt.

Enable
   When ``en`` is low, ``nbias`` and the ladder switch M9 are off and ``pbias`` is pulled to vdd.
   M21 holds ``hc`` low and M37 holds ``lc`` high, so both outputs are low and no static current
   flows. ``ibias`` stays on its diode M3.

Ports
~~~~~

========  =========  ===============================================================
Port      Direction  Function
========  =========  ===============================================================
vtune     in         the loop filter node
vmid      in         not connected inside (the thresholds come from the ladder)
hi        out        high when vtune is above vmid + 0.15 V
lo        out        high when vtune is below vmid - 0.15 V
ibias     in         20 µA from the bias block, sunk by the diode M3 (2 µm by 1 µm)
en        in         high to run, low turns everything off and both outputs low
vdd, vss  supply
========  =========  ===============================================================

Results
~~~~~~~

Figures from ``benches/vtmon_tb.sp`` on the schematic. vtune is swept from 0.2 V to vdd - 0.2 V in
40 µs and back. The thresholds are the middle of each pair of switching points, measured from vmid.
The kicked charge is the charge into vtune within 200 ns of an output edge, less the displacement
current of the ramp. The supply current excludes the 20 µA of ``ibias``.

=================================  =======  =======  =======
Figure                             tt       ss       ff
=================================  =======  =======  =======
hi rises at vtune (V)              0.759    0.722    0.795
hi falls at vtune (V)              0.738    0.699    0.777
lo falls at vtune (V)              0.459    0.437    0.480
lo rises at vtune (V)              0.439    0.416    0.463
upper threshold from vmid (mV)     148.2    140.3    156.0
lower threshold from vmid (mV)     -151.2   -143.9   -158.6
hysteresis, hi (mV)                20.8     23.5     18.3
hysteresis, lo (mV)                20.4     21.1     17.4
gate leakage from vtune, max (pA)  7.3      3.5      14.4
charge kicked, hi edge (fC)        0.07     0.16     0.07
charge kicked, lo edge (fC)        0.50     0.40     0.49
supply current (µA)                12.42    11.14    14.23
supply current, disabled (nA)      1.2      16.2     0.6
=================================  =======  =======  =======

On the 25.2 pF of the filter, 14.4 pA moves vtune by 0.57 mV per millisecond when the pump is idle
(14.4 pA / 25.2 pF), and 0.5 fC moves it by 20 nV.

Resistor values
---------------

Every resistor value in the block notes comes from its drawn width and length and the kit's ngspice
models at the typical corner and 27 °C. The sheet resistance is taken from ``cornerRES.lib``
(section ``res_typ``): 260 Ω per square for rppd and 1360 Ω for rhigh, with 234 and 1020 Ω at
``res_bcs`` and 286 and 1700 Ω at ``res_wcs``. The ``rppd`` and ``rhigh`` subcircuits of
``resistors_mod.lib`` add a head resistance at each end of 35 Ω·µm/w for rppd and 80 Ω·µm/w for
rhigh, which does not change with the corner. As the model evaluates them, rppd is 0.012 µm wider
than drawn and rhigh 0.08 µm narrower. The value is therefore

   R = R_sheet · l / (w + Δw) + 2 · R_head / w

An operating point of the kit models, run by hand in ngspice outside the benches at ``res_typ``,
agreed with this to 2 Ω for nine geometries, among them 5.980 kΩ for 0.5 µm by 11.5 µm of rppd.
The same deck at -40 °C and 125 °C moved rppd by -0.8% and +1.8% and rhigh by +16% and -21%.
The squares in the tables are the drawn l/w.

=========  =====  ============  =======  ==========  ======================
Resistor   Kind   w × l (µm)    Squares  Value (kΩ)  Function
=========  =====  ============  =======  ==========  ======================
bias R1    rppd   1 × 91        91       23.45       reference, Vgs(M3)/R1
bias R2    rppd   0.5 × 300     600      152.5       ``vmid`` divider
bias R3    rppd   0.5 × 300     600      152.5       ``vmid`` divider
vtmon R1   rppd   0.5 × 288     576      146.4       ladder, top
vtmon R2   rppd   0.5 × 96      192      48.89       ladder
vtmon R3   rppd   0.5 × 96      192      48.89       ladder
vtmon R4   rppd   0.5 × 288     576      146.4       ladder, bottom
=========  =====  ============  =======  ==========  ======================

Design failures
---------------

Start-up device too strong
   The first start-up device (M18 at 1 µm by 0.13 µm) pulled ``b`` to 0.28 V, which put M4 in
   triode and kept ``x`` at 0.28 V, so the detector never released. The outputs gave 94 µA at tt
   (bias_tb, tt). M18 was made 0.5 µm by 2 µm and M20 was widened, after which the loop starts at
   every corner.

Icp·R_lpf off at ff
   With M3 at 1.8 µm by 1 µm the product was 2.316 V at tt, 2.253 V at ss and 2.149 V at ff, so ff
   was 7.6% below target (bias_tb, all three corners). The sweep of M3 described above gave 1.4 µm
   by 0.5 µm, and R1 was shortened from 96 µm to 91 µm to centre the spread.

Hysteresis of the upper comparator too small
   With PMOS loads of 1 µm by 1 µm and a ratio of 1.3, the upper comparator showed 8.2 mV against
   20.4 mV for the lower one (vtmon_tb with the 40 µs sweep, tt). The PMOS loads were in moderate
   inversion. They were widened to 4 µm and the ratio raised to 1.43.

Sweep too fast for the comparators
   With a 10 µs sweep the bench reported 31.5 mV and 26.3 mV of hysteresis for the final sizes
   (vtmon_tb, tt), against 20.8 mV and 20.4 mV with the 40 µs sweep. Half of each difference over the
   change of slope (0.06 mV/ns) gives a switching delay of 89 ns and 49 ns. The bench now sweeps in
   40 µs.
