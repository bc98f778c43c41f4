Calibration logic (ctrl)
========================

``ctrl`` brings the LO up from reset, keeps it locked and calibrated, and powers it down and up between
bursts. After the reset's release it enables the bias block, presets vtune to ``vmid`` and starts the
oscillator, finds the oscillator band by a binary search on counts of ``fb``, closes the loop, waits for
lock, steps the band until vtune sits inside the ``vtmon`` window, trims the I/Q spacing and the duty of
I and Q with the I/Q detector, and then runs a slow loop that tracks drift and the detector's offset. The
band and trim codes are kept across a power-down, so the wake-up relocks without a new search or trim.

The RTL is SystemVerilog under ``rtl/``, one module a file. It runs on ``clk`` (60 MHz, the reference
divided by four in ``refdiv``). The band counter alone runs on ``fb``, and the capture of its count and
the detector enable ``pfd_en`` run on the falling edge of ``ref_clk``. Every wait and every search is
bounded by a count, so no state waits on the analog blocks without a limit.

========================  ========================================================================
File                      Contents
========================  ========================================================================
``ctrl.sv``               top level, reset synchronisers, ``pfd_en`` retiming, output multiplexers
``ctrl_pkg.sv``           state codes, register addresses, code centres, Gray decoding
``sequencer.sv``          states and waits, centring, power-down and wake-up, sequence flags
``band_search.sv``        binary search of ``band``
``count_window.sv``       divider release, capture requests, count of each window
``fb_counter.sv``         Gray counter on ``fb`` that skips the TSPC stages' early edge
``count_capture.sv``      capture of the count on either edge of ``ref_clk``
``lock_detect.sv``        lock from four exact windows
``iq_trim.sv``            trim searches and slow loop
``ctrl_regs.sv``          register file and read-back
``reset_sync.sv``         two-flop reset release, rising or falling edge
``sync_bit.sv``           two-flop synchroniser
``ctrl_cosim.v``          wrapper with vector ports for ``d_cosim``
========================  ========================================================================

Ports
-----

============  =====  =====  ==========================================================================
Port          Dir    Width  Function
============  =====  =====  ==========================================================================
clk           in     1      60 MHz logic clock, rising edges 0.1 to 0.3 ns after those of ``ref_clk``
rst_n         in     1      asynchronous reset, active low
ref_clk       in     1      240 MHz reference
fb            in     1      240 MHz feedback from the TSPC stages, held low while ``fb_rstb`` is low
hi, lo        in     1      ``vtmon``: vtune above vmid + 0.15 V, below vmid - 0.15 V (asynchronous)
iq_out        in     1      ``iqdet`` decision, registered by ``iqdet`` on the rising edge of ``clk``
standby       in     1      high powers the LO down, low wakes it (asynchronous)
reg_addr      in     4      register address
reg_wdata     in     8      register write data
reg_write     in     1      write strobe, sampled on the rising edge of ``clk``
reg_rdata     out    8      read data of ``reg_addr``, combinational
en            out    1      bias block, pump, ``vtmon`` and ``iqdet`` enable
vco_en        out    1      oscillator and divide-by-two enable
pfd_en        out    1      detector enable, changes only on a falling edge of ``ref_clk``
preset        out    1      pump holds vtune at ``vmid``
fb_rstb       out    1      reset of the TSPC stages, active low, released on a ``clk`` edge
band          out    5      oscillator band, code 0 is the highest frequency
gain          out    2      pump gain
trim_iq       out    6      I/Q spacing, centre 32, a higher code lowers the I/Q error
trim_duty_i   out    4      duty of I, centre 8, a higher code raises the duty
trim_duty_q   out    4      duty of Q, as ``trim_duty_i``
trim_offset   out    7      ``iqdet`` offset trim, centre 64
swap          out    1      ``iqdet`` swap
sel           out    2      ``iqdet`` selection: 00 phase, 01 duty of I, 10 duty of Q
locked        out    1      lock detect
fail          out    1      OR of the failure flags in STATUS
============  =====  =====  ==========================================================================

Every flop is cleared or set by the reset, and every output comes from flops through at most a
multiplexer selected by a register bit or an OR. Only ``reg_rdata`` depends on an input (``reg_addr``).

Registers
---------

=======  ===============  ======  =========================================================================
Address  Name             Access  Contents
=======  ===============  ======  =========================================================================
0x0      CONTROL          rw      0 ``start``, 1 ``force_band``, 2 ``force_trim``, 3 ``skip_iq_trim``,
                                  4 ``slow_loop``, 5 ``recalibrate`` (write 1, reads 0). Reset 0x11
0x1      STATUS           ro      0 ``locked``, 1 ``search_fail``, 2 ``centre_fail``, 3 ``trim_end``,
                                  4 ``detector_stuck``, 5 ``vtune_out``, 6 ``calibrated``, 7 ``lock_timeout``
0x2      STATE            ro      [3:0] sequencer state
0x3      BAND             rw      [4:0] band in use; a write sets the forced band. Reset of the forced band 16
0x4      TRIM_IQ          rw      [5:0] code in use; a write sets the forced code. Reset 32
0x5      TRIM_DUTY_I      rw      [3:0] as TRIM_IQ. Reset 8
0x6      TRIM_DUTY_Q      rw      [3:0] as TRIM_IQ. Reset 8
0x7      TRIM_OFFSET      rw      [6:0] as TRIM_IQ. Reset 64
0x8      GAIN             rw      [1:0] pump gain. Reset 01
=======  ===============  ======  =========================================================================

Other addresses read 0. Because CONTROL resets to 0x11, the IP calibrates by itself after reset. Clearing
``start`` sends the sequencer to RESET with ``en`` low, and setting it again starts a full calibration, as
does a write of ``recalibrate``. While ``force_band`` is set the forced band drives ``band``, and the search
and the centring are skipped. While ``force_trim`` is set the forced codes drive the trim outputs, and the
trim searches and the slow loop are skipped. ``skip_iq_trim`` skips the trim searches but leaves the slow
loop to start from the centre codes. The force bits select the outputs at all times, so they are meant to
be written before ``start`` or ``recalibrate``. ``calibrated`` is set when the trim searches end without
``detector_stuck``. The flags are cleared when a calibration starts.

Sequence
--------

The waits below are counts of ``clk`` periods, given in reference cycles (four to a ``clk`` period). The
``preset`` column is the level of ``preset``, and ``pfd_en`` is high wherever ``fb_rstb`` is high outside
the band search.

=====  ===========  ======  ======  ========  =======  ===============================================
Code   State        en      vco_en  preset    fb_rstb  Wait in reference cycles
=====  ===========  ======  ======  ========  =======  ===============================================
0      RESET        0       0       0         0        until ``start``
1      BIAS         1       0       1         0        256 (1.07 µs)
2      PRESET       1       1       1         0        320 (1.33 µs)
3      SEARCH       1       1       1         windows  5 windows of 468, a sixth when band 0 is checked
4      CLOSE        1       1       1         0        8, then the release
5      LOCK_WAIT    1       1       0         1        4 exact windows of 64 at least, 16 windows at most
6      CENTRE       1       1       0         1        16, then a band step and LOCK_WAIT again
7      TRIM         1       1       0         1        about 456 (1.9 µs)
8      LOCKED       1       1       0         1        until ``standby`` or a miscount
9      RELOCK       1       1       0         1        4 exact windows of 64 at least, 16 windows at most
10     STANDBY      1       0       1         0        until ``standby`` falls
11     WAKE         1       1       1         0        12 (50 ns)
12     HALT         1       1       0         1        until ``standby``, ``recalibrate`` or reset
=====  ===========  ======  ======  ========  =======  ===============================================

The waits come from these figures, all from the schematic:

* BIAS, 256 cycles: the bias block reaches 90% of its current 0.80 µs (ff) to 0.96 µs (ss) into a 1 µs
  supply ramp (``bias_tb``, results table of ``doc/notes/bias.rst``). ``preset`` is raised with ``en``, and
  the oscillator is held off until its bias current is there.
* PRESET, 320 cycles: the pump's preset brings its output within 10 mV of ``vmid`` in 570 ns (ff) to
  1206 ns (ss) and C1 in 904 to 1652 ns (``cp_tb``, ``signoff sim``, ``doc/notes/pump.rst``). The search
  measures the oscillator at the pump's output, which is within 10 mV when the first window opens, and the
  10 mV enters the decision bound below. The oscillator starts at the beginning of this wait, so it has
  run more than 1 µs when the first window opens, against the 50 ns in which the hold run of the
  ``lock`` bench's chain came within 0.12 MHz of its final frequency (``make lock-hold`` on commit d2347a6,
  README).
* WAKE, 12 cycles: the divide-by-two divides 13.4, 15.6 and 19.5 ns after ``vco_en`` at ff, tt and ss
  (``wakeup_tb`` in CI run 6), and its row allows 25 ns. 50 ns is twice the row.
* Lock waits: lock is declared after four exact windows, no earlier than 1.07 µs after the release,
  about twice the 500 ns in which the settling run of the ``lock`` bench (model) entered ±1 ps of its final
  error in CI run 6. ``vtmon`` is therefore read on a settled vtune.

From the counts in the RTL (not a run), the sequence takes 928 ``clk`` periods (15.5 µs) from the reset's
release to LOCKED when no centring step is needed and the first lock window counts exactly: 1.07 µs of
bias, 1.33 µs of preset, 9.77 µs of search, 1.15 µs of close and lock wait, 67 ns of centring check and
2.03 µs of trim. The bias and preset waits come from the measured figures above, and the search's windows
from the decision bound below, so the cold lock misses the 10 µs of the model's stretch row by 5.5 µs.
Every centring step adds about 1.2 µs.

The reset is asserted asynchronously everywhere and released through two flops on ``clk``, two on the
rising edge of ``ref_clk`` and two on its falling edge. The ``fb`` domain is cleared by ``clear_n`` from
``count_window``, which is released one ``clk`` period before ``fb_rstb`` rises, while the TSPC stages still
hold ``fb`` low, so no ``fb`` edge can meet its release.

Band search
-----------

The search runs with ``preset`` high and ``pfd_en`` low. For each trial band, ``band`` is set and the
TSPC stages are held in reset for 8 reference cycles (33 ns), then ``fb_rstb`` rises on a ``clk`` edge,
which follows a rising edge of ``ref_clk``. The first ``fb`` edge after the release is the TSPC stages'
early edge (0.4 to 1.1 ns after the reference edge), and ``fb_counter`` does not count it. The Gray count
of the following edges is captured on the falling edge of ``ref_clk`` that comes W reference cycles and
half a period after the reference edge of the release, and the trial band is fast when the count
reaches W. The search
runs from bit 4 to bit 0 and keeps the last fast band, so the band in use runs at vmid at or above
7.68 GHz and the loop locks with vtune at or below vmid. Band 0 is measured in a sixth window only when
every trial came out slow.

When no band brackets the target (band 31 still fast, or band 0 slow), the search ends at that end band
and the loop is closed there, because the band may still reach 7.68 GHz away from vmid. If it locks, the
sequence goes on, and the centring, blocked at the end band, sets ``centre_fail`` when vtune lies outside
the window. If it does not lock, the wait ends with ``lock_timeout`` and ``search_fail`` in HALT.

Decision error
~~~~~~~~~~~~~~

The regular ``fb`` edges sit at t_rel + L + k·T_fb (k = 1, 2, ...), with t_rel the reference edge of the
release and L the latency from that edge. With the count taken c after the W-th reference edge, the count
reaches W when L + W·T_fb < W·T_ref + c, so the threshold of a decision is off by (c - L)/(W·T_ref) in
relative frequency. c can only be 0 (rising edge) or T_ref/2 = 2083 ps (falling edge). A second error is
the preset's: the pump output is within Δv = 10 mV of ``vmid``, which moves the oscillator by K_vco·Δv. In
band steps s (relative), a decision errs by at most

   e = max(c - L_min, L_max - c) / (W·T_ref·s) + K_vco·Δv / (f_vco·s)

with f_vco = 7.68 GHz. L is the sum of:

* the latency of the TSPC stages released by a kit flip-flop on the reference edge, with the free-running
  CML divider at every phase, from ``benches/fbdiv_release_tb.sp`` (``signoff sim`` at each corner and
  crossing on commit c84ee06, schematic). Sixteen release phases 32.6 ps apart were run, so 33 ps is
  added on each side. At slow-cold one release of the sixteen resolved late in the first TSPC stage and
  came one input period (521 ps) after the others, so 521 ps is added to the upper end everywhere,
* the delay of ``refdiv`` from ``ref_clk`` to ``clk``, 0.1 to 0.3 ns, because ``ctrl`` releases from ``clk``,
* the clock-to-output delay of the counter's Gray flops, taken as that of the deck's release flop,
* ±150 ps, estimated, for the clock trees and wires of ``ctrl`` (the ``fb`` and ``clk`` trees add to L,
  the ``ref_clk`` tree of the capture subtracts from it).

==============  ===================  ============  ============  ========  ==============
Condition       Deck, from ``ref``   ``refdiv``    Gray flops    Trees     L
==============  ===================  ============  ============  ========  ==============
tt              394 to 881 ps        100 to 300    246 to 248    ±150      557 to 2133 ps
ss              647 to 1135 ps       100 to 300    345 to 348    ±150      909 to 2487 ps
ff              202 to 692 ps        100 to 300    174 to 175    ±150      293 to 1871 ps
slow-cold       663 to 1674 ps       100 to 300    347 to 350    ±150      927 to 2504 ps
fast-hot-low    336 to 810 ps        100 to 300    212 to 213    ±150      465 to 2027 ps
==============  ===================  ============  ============  ========  ==============

Slow-cold is ss at -40 °C and fast-hot-low ff at 125 °C and 1.14 V. The delays of ``refdiv``, of the
Gray flops and of the trees are in ps. Only the upper end of L passes T_ref/2 (at tt, ss and
slow-cold), and with the late release added a capture on the rising edge would err more at ff and
fast-hot-low. With c = T_ref/2 and W = 448 at every bit:

==============  ===========  ===================  ==============  =============  =======  ============
Condition       Band step s  K_vco at vmid        Latency term    Preset term    e        Margin
==============  ===========  ===================  ==============  =============  =======  ============
tt              0.582%       317.7 MHz/V          0.140           0.071          0.212    961 ps
ss              0.669%       352.5 MHz/V          0.094           0.069          0.163    1715 ps
ff              0.500%       309.1 MHz/V          0.192           0.080          0.272    258 ps
slow-cold       as ss        as ss                0.093           0.069          0.161    1733 ps
fast-hot-low    as ff        as ff                0.173           0.080          0.254    430 ps
==============  ===========  ===================  ==============  =============  =======  ============

At every condition the lower end of L sets the bound, and the margin is how far it may fall before e
reaches 0.3. The upper end may rise by more than 1.5 ns, so a slower logic only shrinks the error. The kit
buffer that has driven ``fb`` since commit 0249433 adds 46 to 81 ps to L at tt, ss and ff
(``fbdiv_release_tb`` on that commit), which only shrinks the error, and the tables keep the runs of
commit c84ee06. The
band steps are ``band_step_pct`` of the ``vco`` bench (results table of ``doc/notes/vco.rst``) and K_vco
is from CI run 6 (README, block testbenches), both schematic. The crossings have no band step or K_vco
of their own, so those of the nearest corner are used. With c = 0, W = 448 gives e = 0.298 at
fast-hot-low, and with c = T_ref/2, W = 384 gives 0.304 at ff. Every bit has the same window because a
wrong decision at any bit costs the same, one band next to the right one, and only happens when the
trial band lies within e of the target. The settling of the oscillator after a band change (the 33 ns
before each release) is not in the bound, and no figure of it exists. The window lengths
(``SEARCH_WINDOW_UPPER`` for bits 4 to 2, ``SEARCH_WINDOW_LOWER`` for bits 1 and 0) and the compensation
(``SEARCH_COMP_HALVES``, 1 for the falling edge, 0 for the rising edge) are parameters of ``ctrl``.

In Icarus runs of the RTL of commit 53e0d96 with a behavioural divider of fixed latency (testbench not
kept in the tree), band 10 turned from slow to fast as its frequency rose from 0.105 to 0.095 band steps
below the target with L = 1.0 ns, and from 0.030 to 0.022 steps below it with L = 1.8 ns, where
(L - T_ref/2)/(W·T_ref·s) gives 0.100 and 0.026.

Centring
--------

Once lock is declared after the search, CENTRE reads ``hi`` and ``lo`` (each through a two-flop
synchroniser and a filter that wants four equal samples). Vtune high means that the band is too slow, so
``hi`` steps the band code down, and ``lo`` steps it up. The loop stays closed across the step, the lock
detector restarts, and CENTRE reads ``vtmon`` again after the next lock. After three steps, or when the step
would leave band 0 or 31, ``centre_fail`` is set, the band stays, and the sequence goes on to the trim.

In LOCKED a vtune outside the window only sets ``vtune_out``, with its direction kept, and the band moves
one step at the next wake-up.

Lock detect
-----------

With the loop closed, ``count_window`` requests a capture on the falling edge every 64 reference cycles, and
``lock_detect`` compares the difference of successive captures with 64. Four exact windows in a row
assert ``locked``, and any other count clears it at the end of that window. The detector restarts, with
``locked`` low at once, whenever the divider is released (after the search and on wake-up) and at every
centring step, so a relock is never reported as locked from an earlier lock. The first window after a
release counts from the release, so when L exceeds T_ref/2 it reads 63 and lock comes one window later.
Every wait for lock ends after 16 windows (4.3 µs) with ``lock_timeout``.

The captures sit half a reference period from the ``ref_clk`` rising edges, where the ``fb`` edges lie in
lock, so a locked loop never puts an ``fb`` edge near a capture. The crossings are:

============================  =====================  ===================================================
From                          To                     Transfer
============================  =====================  ===================================================
``fb`` counter                ``ref_clk`` falling    Gray count, sampled on every edge and loaded one
                                                     edge later at a window's end, so a sample taken on
                                                     an ``fb`` edge is off by one count at most and has a
                                                     reference period to settle
``ref_clk`` falling           ``clk``                same source: the held count changes 2.5 reference
                                                     periods before the ``clk`` edge that reads it
``clk``                       ``ref_clk`` falling    capture request and ``pfd_en``: half a reference
                                                     period less the ``refdiv`` delay
``clk``                       ``fb``                 ``clear_n``, released while ``fb`` is held low
``hi``, ``lo``, ``standby``   ``clk``                two-flop synchronisers
``iq_out``                    ``clk``                synchronous, ``iqdet`` registers it on ``clk``
============================  =====================  ===================================================

The Gray bus into the sampling flops must arrive with a skew under one ``fb`` period, so that a sample
never mixes bits of two counts apart.

I/Q trim
--------

The trim runs four binary searches, each once with ``swap`` low and once with ``swap`` high:

====  ===============  =====  ====  ===========================================
Pass  Code             sel    Bits  The bit is kept when the corrected decision
====  ===============  =====  ====  ===========================================
1     ``trim_iq``      00     6     is high (I/Q error still positive)
2     ``trim_duty_i``  01     4     is low (duty of I still below 50%)
3     ``trim_duty_q``  10     4     is low
4     ``trim_iq``      00     6     is high
====  ===============  =====  ====  ===========================================

The corrected decision is ``iq_out`` XOR ``swap``, which undoes the sign change that ``swap`` gives to both
the phase and the duty decision. Each half finds the last code on the kept side, so the trip lies between
that code c and c + 1, and the applied code is (c0 + c1 + 1)/2 rounded down, the mean of the two trip
points, which cancels the detector's and the duty sensor's offsets.

After every change of a code, ``swap`` or ``sel``, one ``clk`` period passes before the decision that is
used: ``iqdet`` decides on the next rising edge, and ``ctrl`` samples that decision on the edge after it.
The last two bits of each half and the check of code 0 take the majority of three successive decisions,
because the detector's noise (about 0.08 degrees rms from the kT/C estimate in ``doc/notes/iqdet.rst``)
is close to one code there. A half that ends at the top code, or at code 0 with code 0 itself decided on
the far side, stopped at its end: ``trim_end`` is set and that end code is applied instead of the mean.
If ``iq_out`` keeps one level through both halves of a pass, ``detector_stuck`` is set, every trim code
returns to its centre, and the slow loop stays off. A search that is cut short by ``standby`` leaves
its codes to the next calibration, which starts from the centres.

Slow loop
~~~~~~~~~

In LOCKED with ``slow_loop`` set, the slow loop keeps ``sel`` at 00, takes one decision (three votes)
with ``swap`` low and one with ``swap`` high, and then makes one step:

=====================  =====================  ==============================
Corrected, swap low    Corrected, swap high   Step
=====================  =====================  ==============================
1                      1                      ``trim_iq`` + 1
0                      0                      ``trim_iq`` - 1
1                      0                      ``trim_offset`` - 1
0                      1                      ``trim_offset`` + 1
=====================  =====================  ==============================

Agreeing decisions mean that the I/Q error outweighs the detector's offset, and disagreeing ones that the
offset outweighs the error. ``trim_offset`` is taken to add (code - 64) offset steps to the detector's own
offset, with the same sign in both swap states, so an offset that makes the swap-low decision high is
lowered. A pair takes 8 ``clk`` periods and pairs start every 64 (1.07 µs), so the loop tracks a drift of
one ``trim_iq`` code in about 1 µs and stays quiet between pairs. A step that would leave a code's range
sets ``trim_end`` and leaves the code at its end.

Flags and end states
--------------------

==================  ===  ===========================================  ========================================
Flag                Bit  Set when                                     Then
==================  ===  ===========================================  ========================================
``search_fail``     1    no band brackets the target and the loop     band at the nearest end, loop closed,
                         does not lock on the end band                HALT with ``lock_timeout``, no trim
``centre_fail``     2    vtune still outside after three steps, or    band stays, trim follows
                         a step past band 0 or 31 (also at wake-up)
``trim_end``        3    a trim half or a slow-loop step ends at a    code stays at the end, sequence goes on
                         code end
``detector_stuck``  4    ``iq_out`` constant over both halves of a    codes at centre, LOCKED without the slow
                         pass                                         loop, ``calibrated`` low
``lock_timeout``    7    16 windows pass without lock in LOCK_WAIT    HALT, loop closed, no trim, no slow loop
                         or RELOCK
==================  ===  ===========================================  ========================================

``fail`` is the OR of these five flags. ``vtune_out`` is a status, not a failure.

Power-down and wake-up
----------------------

``standby`` (synchronised) is honoured in every state from PRESET on. STANDBY holds ``vco_en``,
``fb_rstb`` and ``pfd_en`` low and ``preset`` high, and keeps ``en`` high, so the bias block, the pump and
``vtmon`` stay up and vtune is held at ``vmid``. ``pfd_en`` falls on the falling edge of ``ref_clk`` half a
period after the divider is stopped, and ``preset`` rises one ``clk`` period later, because the preset
follower can't overdrive a pump pulse. A recalibration raises ``preset`` in the same way. The band and
trim codes stay in their registers.

When ``standby`` falls after a completed sequence (LOCKED or HALT), WAKE raises ``vco_en``, applies a band
step left pending by ``vtune_out``, and waits 12 reference cycles. CLOSE then arms the counter, and on the
next ``clk`` edge, after a rising edge of ``ref_clk``, it releases ``fb_rstb`` and drops ``preset``.
``pfd_en`` follows on the falling edge of ``ref_clk`` half a period later, after the early edge and half a
period before the first reference edge that the detector must answer (R7). The first regular ``fb`` edge
then trails that reference edge by L (0.3 to 2.5 ns from the table above), which the loop pulls in
without a cycle slip. From the counts, the relock reaches LOCKED 72 ``clk`` periods (1.2 µs) after the
synchronised ``standby`` falls when the first window counts exactly, and 88 (1.47 µs) when L exceeds
half a reference period and it reads 63. A wake-up before the sequence ended restarts it from PRESET.

Co-simulation wrapper
---------------------

``ctrl_cosim`` has one input vector and two output vectors, because Verilator reorders separate ports and
because the Verilator shim of ngspice builds its bit masks with ``1 << i`` in an int and loses every bit
above 31. The outputs are split into ``dout`` (17 bits) and ``dcode`` (29 bits), which Verilator emits in
that order. A ``d_cosim`` instance lists the input nodes of ``din`` and then the output nodes of ``dout``
and ``dcode``, each most significant bit first:

=========  =======================================================================================
Vector     Bits, most significant first
=========  =======================================================================================
din        clk, rst_n, ref_clk, fb, hi, lo, iq_out, standby, reg_write, reg_addr[3:0], reg_wdata[7:0]
dout       en, vco_en, pfd_en, preset, fb_rstb, band[4:0], gain[1:0], swap, sel[1:0], locked, fail
dcode      trim_iq[5:0], trim_duty_i[3:0], trim_duty_q[3:0], trim_offset[6:0], reg_rdata[7:0]
=========  =======================================================================================

The library is built from the shell with
``ngspice vlnggen -- --top-module ctrl_cosim rtl/ctrl_cosim.v rtl/ctrl_pkg.sv rtl/<the other .sv files>``,
which names it ``ctrl_cosim.so``. A deck must treat the line ``failed to load simulation binary`` as a
failure, because the run goes on with the outputs low.

Parameters
----------

========================  =======  ========================================================
Parameter                 Value    Meaning
========================  =======  ========================================================
BIAS_WAIT_REF             256      BIAS, reference cycles
PRESET_WAIT_REF           320      PRESET, reference cycles
WAKE_WAIT_REF             12       WAKE, reference cycles
SEARCH_WINDOW_UPPER       448      search window of bits 4 to 2, reference cycles
SEARCH_WINDOW_LOWER       448      search window of bits 1 and 0, reference cycles
SEARCH_LOWER_BITS         2        bits that use the lower window
BAND_SETTLE_CLK           1        ``clk`` periods added to the settling before a release
SEARCH_COMP_HALVES        1        compensated latency, half reference periods (0 or 1)
LOCK_WINDOW               64       lock window, reference cycles
LOCK_WINDOWS              4        exact windows for lock
LOCK_TIMEOUT_WINDOWS      16       bound of a lock wait, windows
CENTRE_STEPS              3        centring steps allowed
CENTRE_SAMPLES            4        equal ``vtmon`` samples for a decision
TRIM_IDLE_CLK             1        ``clk`` periods between a change and the decision used
VOTES_NEAR, VOTES_FAR     3, 1     decisions per step near the trip and elsewhere
NEAR_BITS                 2        bits of a trim half counted as near the trip
SLOW_PAUSE_CLK            56       ``clk`` periods between slow-loop pairs
========================  =======  ========================================================

Verification
------------

``tests/test_rtl.py`` compiles the RTL in Icarus, reads it into Yosys with ``read_slang`` and maps it with
``synth -top ctrl`` with no latch (303 flops), builds the wrapper with ``vlnggen`` in a temporary
folder and runs ``tests/cases/ctrl_cosim.sp``, which clocks the library and checks that ``en`` rises with
state 1 after the reset's release and ``vco_en`` with state 2 about 1.07 µs later. The ``vlnggen`` build
took 10 to 14 s on this machine. ``benches/logic_reset.py`` holds the inputs other than ``rst_n`` at X,
then 0, then 1, with the clocks held and then toggling, and counts the output bits that are X or Z while
the reset is asserted: ``reset_unknown = 0`` on commit 8623da8. With ``reg_addr`` at X, ``reg_rdata``
reads 0 in Icarus because no case item matches. The behaviour over whole sequences is checked by the
self-checking ``logic`` bench. Timing of the crossings and of the ``fb`` domain has not been run through
the flow.

Design notes
------------

Search windows after the release deck
   The first RTL (commit dfcbcce) searched with 192-cycle windows and the count on the falling edge,
   sized for the 1.3 to 1.7 ns of release latency that the ``lock`` bench had shown with the CML divider
   reset as well. With the CML divider left running, ``fbdiv_release_tb`` (commit c84ee06) measured 0.2 to
   1.1 ns, and the falling edge then over-compensated by up to 1.8 ns, e = 0.53 at ff. A capture on the
   rising edge with 384-cycle windows (commit 5d5eb1e) met the bound until the same deck showed the late
   release at slow-cold, which gives 0.31 at ff with it. The falling edge with 448-cycle windows (commit
   53e0d96) holds the bound with the late release and with any added delay in the logic.

Outputs above bit 31 lost in d_cosim
   With one 48-bit output vector, the deck ``tests/cases/ctrl_cosim.sp`` showed the state bits moving
   while ``en``, ``vco_en`` and ``preset`` stayed low. The Verilator shim of ngspice masks each bit with
   ``1 << i`` in an int, so bits 32 to 47 never reached the deck. The outputs are now split into
   ``dout`` and ``dcode``, both under 32 bits, and the test checks the order in which Verilator emits them.

Second move after a centring step
   The ``logic`` bench at ss saw the band move twice at one centring step and end with ``centre_fail``.
   ``lock_restart`` is registered, so in the first ``clk`` period of LOCK_WAIT ``locked`` still showed the
   old band, and the sequencer went straight back to CENTRE. LOCK_WAIT now ignores ``locked`` while
   ``lock_restart`` is high (commit 968aab2).

Preset and detector on together
   The same bench found ``preset`` and ``pfd_en`` high together for about 2 ns at standby and at a
   recalibration, because ``preset`` rose on the ``clk`` edge at which ``pfd_request`` fell and ``pfd_en``
   follows half a reference period later. ``preset`` now waits one ``clk`` period (commit beddfe5).

Targets beyond the end bands
   The search first sent every search that ended at band 0 or 31 to HALT without a trim, although a
   target inside that band's range away from vmid locks there. The loop is now closed on the end band, and
   ``search_fail`` is set only if it then fails to lock (commit 8623da8, found by the ``logic`` bench).
