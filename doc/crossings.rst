Crossings
=========

The corners of ``signoff run`` move process, supply, temperature and passives together. The crossings below pull them apart, as the specification's ranges allow: slow transistors cold (ss, 1.14 V, -40 °C), fast transistors hot on low supply (ff, 1.14 V, 125 °C), and passives against transistors (ss transistors with best-case resistors, capacitors and bipolars at 1.14 V and 125 °C, ff transistors with worst-case passives at 1.26 V and -40 °C). The shortest deck of each block was run once at each crossing, outside CI:

=============== ================================================================================
Crossing        Command
=============== ================================================================================
slow-cold       ``signoff sim signoff/alcove.toml DECK --corner ss --at temp=-40``
fast-hot-low    ``signoff sim signoff/alcove.toml DECK --corner ff --at temp=125 --at vdd=1.14``
ss, bcs         ``signoff sim crossings/passives.toml DECK --corner ss_bcs``
ff, wcs         ``signoff sim crossings/passives.toml DECK --corner ff_wcs``
=============== ================================================================================

``crossings/passives.toml`` holds the two corners of passives against transistors and the bench entries of the block decks, and no rows. It lies outside ``signoff/``, so CI does not run it.

Results
-------

All figures are from the schematic. The pump, detector, filter, vtune monitor, coil and TSPC rows were run on the design of commit 864bae8, whose blocks are unchanged since, and the ``cml_buf_tb`` rows on commit 29edf27. The ``bias_tb`` and ``iqdet_tb`` rows were run on commit d2347a6, whose bias and detector are those of this design (the bias deck with the two changes described below). The ``cml_div2_tb`` row was run on commit f4c996c or later commits with the same blocks, the ``div2_range_tb``, ``div2_kick_tb``, ``div2_gm_tb`` and ``wakeup_tb`` rows on the divide-by-two of commit daad93d (holding loads clocked from ``ckb``; ``div2_gm_tb`` and ``wakeup_tb`` at slow-cold and fast-hot-low only), the ``cml2cmos_tb`` row on the ``cml2cmos`` of the same design (its deck drives it from a source, so the later change of the feedback divider does not reach it), and the ``vco_tb`` row on the oscillator with its fast start (the passives columns on commit 416f898, whose oscillator is the same).

================= =========================== ============ ========== ============ ========== ==========
Deck              Figure                      Target       slow-cold  fast-hot-low ss, bcs    ff, wcs
================= =========================== ============ ========== ============ ========== ==========
``pfd_tb``        reset pulse (ps)            250 to 500   477        325          490        254
``cp_tb``         up current at 0.6 V (µA)    250          218        255          258        233
``cp_tb``         worst up/down mismatch (%)  under 2      0.03       0.43         0.29       0.11
``offset_tb``     largest static error (ps)   at most 5    4.62       3.57         4.33       1.46
``lpf_tb``        R (kΩ)                      9.3          10.14      8.54         8.54       10.13
``lpf_tb``        C1 (pF), C2 (pF)            24, 1.2      26.4, 1.18 21.6, 1.19   21.6, 1.10 26.4, 1.36
``vtmon_tb``      thresholds about vmid (mV)  ±150         +141, -144 +141, -144   +140, -144 +156, -158
``bias_tb``       Icp·R of the filter (V)     2.325 ±10%   2.347      2.020        2.251      2.151
``coil_tb``       Q at 7.68 GHz               10           9.98       9.98         9.98       9.98
``cml_buf_tb``    output swing (mV)           500          357        279          254        485
``cml_buf_tb``    20 to 80% rise (ps)         under 40     55         48           47         54
``cml_div2_tb``   output (MHz)                1920         1920       1920         1920       1920
``cml_div2_tb``   swing (mV)                  at least 300 415        329          352        476
``cml2cmos_tb``   duty (%)                    45 to 55     50.5       49.6         49.9       50.1
``cml2cmos_tb``   smallest input (mV)                      150        100          100        100
``fbdiv_tb``      output (MHz)                240          240        240          240        240
``refdiv_tb``     output (MHz)                60           60         60           60         60
``div2_range_tb`` period error at 8.9 GHz (%) under 1      0.26       0.06         0.09       0.04
``div2_kick_tb``  escape from balance (ns)    at most 4    1.35       3.43         2.91       1.09
``div2_gm_tb``    g_m,56 R_on,14, worst code  at least 1.2 2.64       1.30
``wakeup_tb``     I divides after ``vco_en``  at most 25   16.1       14.9
                  (ns)
``vco_tb``        start after ``vco_en`` (ns)              8.75       4.37         5.46       4.45
``iqdet_tb``      decision error (degrees)    under 0.2    0.180      0.032        0.040      0.123
``iqdet_tb``      failed checks of the deck   0            2          1            1          0
================= =========================== ============ ========== ============ ========== ==========

Where a block fails or misses
-----------------------------

``cml_div2`` first divided neither at fast-hot-low nor with ss transistors and best-case passives, with 41 to 45 mV at the input frequency on its output. It now has a mirrored tail per latch and a replica bias for its clock pairs, and it divides with at least 329 mV at every crossing. Rows of the project's own hold slow-cold and fast-hot-low in CI (``feedback_divider_slow_cold``, ``feedback_divider_fast_hot_low``). ``cml_buf`` still swings 254 and 279 mV against 500 mV at ss with best-case passives and at fast-hot-low, and is listed (``cml_buf_swing``). With the divider's common mode on its input pair, its first tail sits at 75 mV at slow-cold, where the pair still switches its whole current. Its redesign is not done yet.

``bias`` misses at fast-hot-low: Icp·R of the filter is 2.020 V, 13% under its target against the ±10% that the plan allows at the crossings. The reference current is Vgs(M3)/R1, and Vgs of fast transistors at 125 °C is the lowest of the range, so the loop bandwidth falls by as much there. The case is listed (``bias_crossings``). The deck first failed at two crossings, as a deck and not in the circuit: at fast-hot-low the compliance sweep ended below 0.7 V on the output, because the diode voltage there is only 0.38 V, and with ff transistors and worst-case passives the trapezoidal integration stopped on a time step too small at the enable node 24 ns after the late enable. The sweep now reaches 0.5 V above the diode voltage, and the deck integrates with Gear's method. Its figures at tt are unchanged to the last digit of the bias notes (2.389 V).

The divide-by-two divides at every crossing in its range deck (rows ``div2_range_slow_cold`` and ``div2_range_fast_hot_low`` hold the first two in CI). Started balanced at full swing, it escapes at every crossing within the 4 ns that ``div2_balanced_escape`` allows at the three corners, fast-hot-low taking the longest (3.43 ns, 5.25 ns before its holding loads took a clock). At its balanced point g_m,56 R_on,14 is at least 1.30, at fast-hot-low, against the 1.2 of ``div2_regeneration``. From ``vco_en``, I divides with full swing at 16.1 ns at slow-cold and 14.9 ns at fast-hot-low. The pump's static error stays under 5 ps at every crossing, and the detector's reset pulse stays inside its window, with 490 ps the closest to its end.

``iqdet_tb`` ran to its end at every crossing (about 35 minutes each). Its decision error after swap averaging stays under 0.2° everywhere, but the deck's own checks fail in four places. At slow-cold the trip point of each swap state lies 0.18° from zero, outside the deck's ±0.1° bracket, and with ss transistors and best-case passives the deck finds swap 1's trip point outside that bracket as well, although it lies 0.04° from zero. At fast-hot-low the disabled detector draws 4.41 µA, above the deck's 1 µA for leakage. The detector's offset trim, which the I/Q work brings, moves the trip points, and its power-down is judged with the ``power`` bench. The cases are listed (``iqdet_crossings``).
