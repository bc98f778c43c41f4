Crossings
=========

The corners of ``signoff run`` move process, supply, temperature and passives together. The crossings below pull them apart, as the specification's ranges allow: slow transistors cold (ss, 1.14 V, -40 °C), fast transistors hot on low supply (ff, 1.14 V, 125 °C), and passives against transistors (ss transistors with best-case resistors, capacitors and bipolars at 1.14 V and 125 °C, ff transistors with worst-case passives at 1.26 V and -40 °C). Each block deck was run once at each crossing, outside CI:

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

All figures are from the schematic. The pump, detector, filter, vtune monitor, bias, coil, CML and TSPC rows were run on the design of commit 864bae8, whose blocks are unchanged since. The divide-by-two and oscillator rows were run by their designers on the divider of the second round before its ``vbias`` mirror was added (range deck) and on the oscillator with its fast start (``vco_tb``).

============== ============================= ================ ========== ============ ========== ==========
Deck           Figure                        Target           slow-cold  fast-hot-low ss, bcs    ff, wcs
============== ============================= ================ ========== ============ ========== ==========
``pfd_tb``     reset pulse (ps)              250 to 500       477        325          490        254
``cp_tb``      up current at 0.6 V (µA)      250              218        255          258        233
``cp_tb``      worst up/down mismatch (%)    under 2          0.03       0.43         0.29       0.11
``offset_tb``  largest static error (ps)     at most 5        4.62       3.57         4.33       1.46
``lpf_tb``     R (kΩ), C1 (pF), C2 (pF)      9.3, 24, 1.2     10.14,     8.54,        8.54,      10.13,
                                                              26.4, 1.18 21.6, 1.19   21.6, 1.10 26.4, 1.36
``vtmon_tb``   thresholds about vmid (mV)    ±150             +141, -144 +141, -144   +140, -144 +156, -158
``bias_tb``    Icp·R of the filter (V)       2.325 ±10%       2.347      2.020        2.251      2.151
``coil_tb``    Q at 7.68 GHz                 10               9.98       9.98         9.98       9.98
``cml_buf_tb`` output swing (mV)             500              407        285          270        492
``cml_buf_tb`` 20 to 80% rise (ps)           under 40         53         44           44         53
``cml_div2_tb`` output (MHz), swing (mV)     1920             1920, 323  no division  no division  1920, 573
``cml2cmos_tb`` duty (%)                     45 to 55         51.3       49.6         50.1       51.5
``fbdiv_tb``   output (MHz)                  240              240        240          240        240
``refdiv_tb``  output (MHz)                  60               60         60           60         60
``div2_range_tb`` worst period error at      divides          0.60       0.21         0.11       0.09
               8.9 GHz (%)
``vco_tb``     start after ``vco_en`` (ns)                    8.75       4.37         not run    not run
``iqdet_tb``                                                  not run    not run      not run    not run
============== ============================= ================ ========== ============ ========== ==========

Where a block fails or misses
-----------------------------

``cml_div2`` does not divide at fast-hot-low or with ss transistors and best-case passives. Its output then carries 41 to 45 mV at the input frequency. Together with the low output swing of ``cml_buf`` at the same two crossings (270 and 285 mV against 500 mV), this is the weak CML stage of the review of the first loop, and both are listed in ``signoff/pending`` (``cml_div2_swing``, ``cml_buf_swing``). Their redesign is not done yet.

``bias`` misses at fast-hot-low: Icp·R of the filter is 2.020 V, 13% under its target against the ±10% that the plan allows at the crossings. The reference current is Vgs(M3)/R1, and Vgs of fast transistors at 125 °C is the lowest of the range, so the loop bandwidth falls by as much there. The case is listed (``bias_crossings``). The deck first failed at two crossings, as a deck and not in the circuit: at fast-hot-low the compliance sweep ended below 0.7 V on the output, because the diode voltage there is only 0.38 V, and with ff transistors and worst-case passives the trapezoidal integration stopped on a time step too small at the enable node 24 ns after the late enable. The sweep now reaches 0.5 V above the diode voltage, and the deck integrates with Gear's method. Its figures at tt are unchanged to the last digit of the bias notes (2.389 V).

The divide-by-two divides at every crossing in its range deck (rows ``div2_range_slow_cold`` and ``div2_range_fast_hot_low`` hold the first two in CI). The pump's static error stays under 5 ps at every crossing, and the detector's reset pulse stays inside its window, with 490 ps the closest to its end.

``iqdet_tb`` was started at three crossings and stopped unfinished after about 25 minutes each, to free the machine for CI, so the I/Q detector has no crossing figure yet.
