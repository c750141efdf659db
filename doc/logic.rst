===============================
Stravik control logic
===============================

1. Design
=========

The control logic (``pll_ctrl``) is synthesisable SystemVerilog, one module
a file in ``rtl/``, clocked by the 312.5 MHz reference. It opens the loop and
presets the filter from reset, trims the comparator offset and the RC product
once after power-up, selects the band and the fine preset by relative-period
comparisons, closes the loop, and then watches lock, the reference and the
frequency. The lock detector's feedback counter and the reference watchdog
run on ``fb``. The pins to the analog core are those of the control interface
description, and the one added pin (``coincide``) is listed in section 2.

The modules are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - ``pll_ctrl``
     - Top level, reset synchronisers, the multiplexer of the shared comparison step
   * - ``pll_seq``
     - Start-up count, offset trim, RC trim, recalibration, loop release pins
   * - ``band_search``
     - Band search, end-band check, fine preset, closing restart
   * - ``compare_step``
     - One comparison (or the closing restart) with its pin timing and the ``cmp_q`` sample
   * - ``lock_detect``
     - Running feedback-minus-reference edge count and the ``locked`` flag
   * - ``ref_watchdog``
     - Missing-reference detector clocked by ``fb``
   * - ``monitor_sched``
     - Monitor schedule, alternating thresholds, alarm with its sign
   * - ``pll_regs``
     - Register block with a synchronous write and read port

2. Ports
========

Every output is a flop output. ``cal_en``, ``park`` and ``pfd_rst`` change on
the falling reference edge, ``det_rst`` and ``det_en`` do so in a monitor
step, and the others change on the rising edge. ``park``,
``locked`` and ``alarm`` also take the watchdog's ``ref_lost`` through one
gate, so that they act with the reference stopped. The reference input is
named ``ref_clk`` because ``ref`` is a SystemVerilog keyword.

The inputs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Width
     - Function
   * - ``ref_clk``
     - 1
     - Reference clock, 312.5 MHz
   * - ``rst_n``
     - 1
     - Reset, asserted low at once and released on each clock
   * - ``fb``
     - 1
     - Divided feedback clock
   * - ``cmp_q``
     - 1
     - Comparator output, valid from the edge after the strobe
   * - ``coincide``
     - 1
     - New pin. High while the main PFD's last up or dn pulse was under 100 ps.
       It must be settled within half a period after the reference edge that
       it describes, and it is sampled on the next rising edge. No block of
       the analog core drives it yet, so the monitor does not start (pending
       monitor).
   * - ``reg_wr``, ``reg_addr``, ``reg_wdata``
     - 1, 3, 16
     - Register write strobe, address and data

The outputs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Width
     - Function
   * - ``band``, ``rc``, ``trim``, ``fine``, ``dir``
     - 4, 4, 6, 6, 1
     - Codes to the analog core, as in the control interface
   * - ``cal_en``, ``park``, ``pfd_rst``
     - 1 each
     - Loop open, pump parked, PFD reset (falling-edge flops)
   * - ``div_rst``, ``det_rst``, ``det_en``, ``int_rst``, ``cmp_clk``
     - 1 each
     - Comparison timing (section 4)
   * - ``ofs_en``, ``mode``, ``thr``, ``thr_neg``
     - 1, 2, 2, 1
     - Detector input, pump mode and threshold legs
   * - ``p``, ``s``
     - 3, 3
     - Divider code, P = 4 and S = N - 16 for N = 16 to 20, P = 5 and S = N - 20 for N = 21 to 24
   * - ``locked``, ``alarm``
     - 1, 1
     - Lock flag and alarm output
   * - ``reg_rdata``
     - 16
     - Register read data, registered from ``reg_addr``

3. Registers
============

Writes take effect on the rising edge that samples ``reg_wr``. Read data
follows the address one edge later. A write to a read-only register, or to
address 7, changes nothing.

The registers are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 11 13 68

   * - Address
     - Register
     - Reset
     - Fields
   * - 0
     - CTRL
     - 0x0006
     - [0] enable, [1] auto_cal, [2] monitor_en, [3] force_band
   * - 1
     - NDIV
     - 24
     - [4:0] N. Values 16 to 24 are taken and, while enabled, start a
       recalibration. Any other value is refused, the old N is kept and
       ``err`` is set until the next accepted write.
   * - 2
     - BAND
     - 8
     - Write [3:0] forced band. Read [3:0] selected band, [4] preset direction.
   * - 3
     - TRIM
     - read only
     - [3:0] ``rc``, [9:4] offset trim, [15:10] fine preset
   * - 4
     - MONPER
     - 8
     - [3:0] monitor interval, log2 of reference cycles
   * - 5
     - STATUS
     - read only
     - [0] locked, [1] cal_done, [2] cal_fail, [3] alarm, [4] alarm_fast,
       [5] ref_lost, [6] err
   * - 6
     - ALARM
     - 0
     - [0] sticky alarm, [1] alarm_fast. Writing 1 to bit 0 clears both.

The sticky alarm is set by a loss of lock, by the acquisition timeout, by
``cal_fail``, by a missing reference and by the monitor. ``alarm_fast``
takes the sign of a monitor alarm (1 for a fast oscillator). The ``alarm``
output is the sticky alarm or the watchdog's ``ref_lost``.

4. Comparison step
==================

Every trim, search and monitor decision uses the same step. The codes change
on the step's first edge, the detector is restarted after a wait, the
comparator is strobed, and the decision lands on the edge where the next
step's codes change. The step is described in the table below, in reference
edges from the first one.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Edge
     - Pins
   * - 0
     - New ``band``, ``fine``, ``trim`` or ``rc``. ``div_rst``, ``det_rst`` and
       ``int_rst`` held.
   * - W (restart)
     - ``det_rst`` and ``int_rst`` released and ``det_en`` set. ``div_rst`` is
       released on the same edge, except in a monitor step.
   * - W + 1 to W + 2
     - The selected threshold leg (``thr``) on for exactly one period
   * - W + M (strobe)
     - ``cmp_clk`` for one period. M is 4, 3 in a fine preset step, and 8 in
       the RC ramp.
   * - W + M + 1
     - ``cmp_q`` sampled, ``det_en`` cleared
   * - W + M + 2
     - Decision, and edge 0 of the next step

A fine preset step starts within one band step of the target (at most
22 %), so both divided clocks have made their fall by W + 2.5 and the strobe
comes one period earlier than in the search. A search step can meet a much
slower oscillator. When fewer than two feedback edges have been counted
(``lock_detect``'s synchronised count) between the restart and the decision,
the divided clock has not made its fall inside the window, the detector's
pairs are incomplete and the comparator would read fast, so the step reads
slow instead. This does not apply with ``ofs_en``.

The wait W is 3 after a band change. Before a fine preset comparison it is
sized for the preset DAC. The first fine step moves the DAC by 32 codes and
waits ``DAC_WAIT`` edges (a parameter of ``pll_ctrl``, 8 by default, or
25.6 ns). Each later step moves it by half as much, and its wait is one edge
shorter (ln 2 of a 4.6 ns settling time constant), down to 3. A monitor step
restarts on the edge that samples ``coincide`` (W = 1). In a monitor step the
divider is not restarted and a feedback edge sits near every reference edge,
so one lagging the restart edge would reach the divide-by-2 flop first and
pair with the wrong reference edge. ``det_rst`` and ``det_en`` are therefore
released on the falling edge after the restart edge in a monitor step.

5. Sequence
===========

From reset the loop is open, the pump is parked and the preset DAC drives
vmid. The steps are listed in the table below, with their length in
reference cycles at the default parameters. The counts are localparams of
the modules named.

.. list-table::
   :header-rows: 1
   :widths: 17 14 69

   * - Step
     - Cycles
     - Pins
   * - Start-up (``pll_seq``)
     - 64
     - ``cal_en``, ``park``, ``pfd_rst``, ``div_rst``, ``det_rst``,
       ``int_rst`` high, ``fine`` 0, ``dir`` 0. Sized at ss_cold for seven
       preset time constants (35 ns), the current reference (11 ns), and the
       regulator, ring and pump bias.
   * - Offset trim (``pll_seq``)
     - 6 x 9
     - ``ofs_en`` high, ``mode`` 0. Six steps, MSB first from ``trim`` 32. A
       fast reading clears the trial bit.
   * - RC trim (``pll_seq``)
     - 4 x 6
     - ``mode`` 2, ramp of one period from ``int_rst`` to the strobe. Four
       steps, MSB first from ``rc`` 8. A reading above vmid clears the bit.
   * - Band search (``band_search``)
     - 4 x 9
     - ``mode`` 0, at vmid. Trials MSB first from band 8, and a fast reading
       keeps the bit. The answer is the slowest band that is still fast.
   * - End-band check
     - 2 x 9
     - Only after an answer of band 0 or 15. A plain comparison sets ``dir``
       (1 when slow). A second one with ``thr[1]`` outward (``thr_neg`` 1 at
       band 0, 0 at band 15) sets ``cal_fail`` when it still reads beyond,
       and the loop stays open.
   * - Fine preset
     - 63
     - Six steps, MSB first from ``fine`` 32, waits 8 down to 3, strobe at
       W + 3. A reading on the side that ``dir`` moves away from keeps the bit.
   * - Closing
     - 3 + 0.5
     - Final ``fine`` applied. On the restart edge ``div_rst`` is released
       with ``pfd_rst`` held. Half a period later, on the falling edge,
       ``pfd_rst``, ``park`` and ``cal_en`` are released, before the first
       aligned pair.
   * - Lock
     - 256
     - ``locked`` after four windows of 64 cycles with the count difference
       unchanged. A loop still unlocked 512 cycles after the release is
       handled as a loss of lock.

From the start of the band search to the release the sequence takes 102
cycles (326.4 ns), and 120 cycles (384 ns) after an end-band check. Each
cycle less of ``DAC_WAIT`` shortens it by one cycle for each fine step whose
wait is above 3. After a
recalibration the start-up count is replaced by a preset wait of 16 cycles,
and the trims are kept. ``force_band`` skips the search: the forced band gets
the plain comparison for ``dir`` and then the fine preset.

6. Lock, reference and monitor
==============================

The feedback edges are counted by an 8-bit counter on ``fb``, kept in Gray
code and never cleared by a window. The count is taken on the falling
reference edge through two flops, half a period from the rising edge where
the feedback edge sits in lock, and converted back to binary. Its difference
from a reference count is compared with the value held at the release.
``locked`` is set after four windows of 64 cycles with no change, and cleared
when the difference moves by two either way. The loss raises the alarm and,
with ``auto_cal``, starts a recalibration. Without ``auto_cal`` the loop
stays closed and the detector starts counting windows again.

A loop that has not locked eight windows (512 cycles, 1638.4 ns) after its
release is handled in the same way (acquisition timeout). The count starts
again only at the next release, so a loop left unlocked without
``auto_cal`` raises the alarm once. In the logic bench (RTL around the
model's plant) every locking case locks 258 cycles (825.6 ns) after the
release at the three plant corners.

The watchdog keeps a 3-bit Gray count of the reference, advanced on the
falling edge, and samples it on ``fb`` through two flops. In lock the
feedback edge sits at the rising reference edge, half a period from any
change of the count. A change is seen within eight samples at every
feedback-to-reference period ratio from 0.15 to 7.5, which holds the 0.24
to 5.2 that the bands of the plant tables reach at the ends of vctrl for
N = 16 to 24. A single toggle would stand still at a ratio of 2. After 8
feedback cycles with no change while the loop is closed the watchdog sets
``ref_lost``, which parks the pump, clears ``locked`` and drives ``alarm``
without the reference. When the reference returns, ``ref_lost`` clears
after 4 samples with a change, the sticky alarm is set and the loop is
recalibrated.

``tests/test_rtl_watchdog.py`` runs the watchdog alone in Icarus
(``tests/cases/watchdog_drive.sv``) with the feedback edge jittered by
+-20 ps. It requires no ``ref_lost`` at ratios from 0.15 to 7.5, at the
rising edge, a quarter period after it and at the falling edge, and
``ref_lost`` 9 to 12 feedback cycles after a stop of the reference at
ratios 0.5 to 5.5. A copy that samples a toggle made on the rising edge
must fail the same sweep.

The monitor runs while ``monitor_en`` is set, the loop is closed and it has
locked once since the last calibration, whether or not it is still locked.
Every 2^MONPER cycles it arms, and the comparison starts on the first edge
that samples ``coincide``. It uses ``mode`` 1, restarts only the detector
flops, and turns on ``thr[0]`` with ``thr_neg`` alternating. A fast reading at
+theta, or a slow reading at -theta, is a flag. Two consecutive flags at the
same threshold raise the alarm, with ``alarm_fast`` set for the fast side.

Note that the first pair of a monitor window comes two periods after the
coincidence it started on, so at a 3 % drift the phase at the first pair can
be up to 100 ps + 2 x 96 ps away from zero. The detector's linear range must
hold that.

7. Testbench
============

The testbench in ``tb/`` runs ``pll_ctrl`` in Icarus through cocotb and
closes its loops around the model's plant (``model/plant.py`` with the
tables ``model/plant_<corner>.json``). The harness drives ``ref_clk`` and
steps the plant on the pins held over each period, 1 ps ahead of the rising
edge that ends it. ``cmp_q`` and ``coincide`` (the plant's phase error of the
previous edge under 100 ps) are applied there, so that the logic samples them
on that edge. The ``fb`` edges are driven at the plant's delays, with any more
that the divided period puts inside the same period. An edge that the plant
predicted just past the reference edge can fire inside its step and never be
reported, and one predicted just before can be reported twice, so each edge
is checked against the last one driven. The jittered-edge and half-rate
cases replace the plant from the release with feedback edges of a set
period ratio, offset and uniform jitter. The plant takes a threshold leg as a
level at the strobe, while the logic turns it on for exactly one period
inside the window (the threshold's whole charge), so the legs seen since the
restart are passed to the plant in the strobe period. Every case also checks
the comparison timing on every period, and that the plant found every trim,
fine and monitor comparison valid.

The cases are listed in the table below. Every case runs at tt, ss_cold and
ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Pass condition
   * - ``cold_start_n16/20/24``
     - Released with the expected band and under 1 % error, locked within 6
       windows, PFD released half a period after the divider restart with
       the pump unparked, first feedback edge after the release
   * - ``forced_band``
     - ``force_band`` with the expected band at N = 20: that band, read back
       in BAND, locked
   * - ``end_band_0``, ``end_band_15``
     - Tuning scaled so that band 0 (N = 24) or band 15 (N = 16) is the
       answer: that band, ``dir`` 0, locked
   * - ``band_0_slow_upward_preset``
     - Band 0 slow by 5 % at vmid: band 0, ``dir`` 1, ``fine`` above 0, locked
   * - ``no_band_fits_slow/fast``
     - Band 0 slow by 50 %, or band 15 fast by 60 %: ``cal_fail``, alarm,
       loop held open
   * - ``reference_stops``
     - Within 20 periods without the reference: pump parked, ``locked`` low,
       ``alarm`` high, ``ref_lost`` set; sticky alarm and lock again after
       the reference returns
   * - ``ndiv_written_while_locked``
     - N 24 to 20: loop reopened, P and S updated, locked again
   * - ``ndiv_refused``
     - Writes of 0, 15, 25, 255: N kept, ``err`` set, loop undisturbed; read-only
       writes change nothing
   * - ``lost_lock_slow/fast``
     - A lasting +1 % or -1 % period error: ``locked`` cleared within 400
       cycles, alarm, recalibration
   * - ``lock_with_jittered_edge``
     - Feedback edge within 20 ps of the reference edge, uniform jitter:
       locked within five windows and held
   * - ``jittered_edge_held``
     - The same at seeds 1 to 8, held for eight windows: from the release no
       ``ref_lost``, no alarm and no park, ``locked`` never cleared once set
   * - ``feedback_at_half_rate``
     - Feedback period twice the reference period, a quarter period after
       the reference edge, ``auto_cal`` off: no ``ref_lost`` and no park for
       12 windows, the alarm 510 to 516 cycles after the release, loop kept
       closed
   * - ``acquisition_timeout``
     - Divided period held 3 % long from the release: no lock, the alarm 510
       to 516 cycles after the release, recalibration, and lock once the
       error is removed
   * - ``monitor_drift_slow/fast``
     - Lock, then a lasting +3 % or -3 % error with ``auto_cal`` off. After
       the loss the alarm is cleared by writing 1. The monitor raises it
       again while unlocked, with ``alarm_fast`` of the right sign, and every
       monitor reading flags on the right side only.
   * - ``monitor_quiet_slow/fast``
     - The same at +-0.5 %, MONPER 6: six comparisons, no alarm
   * - ``alarm_write_one_to_clear``
     - ALARM kept by a write of 0, cleared by a write of 1, ``cal_fail`` kept

The end-band cases scale the oscillator through the plant parameter
``tuning_scale`` (a factor on every band's frequency), from the band
frequencies at vmid that the plant itself gives with the loop open.

A second Icarus run asserts ``rst_n`` with known inputs and no clock edge,
then runs both clocks through the release, and lists every output that is
still X or Z.

The bench prints the count of failed cases and of unknown outputs. The
commands are listed below.

::

    signoff sim signoff/stravik.toml logic     # through signoff
    make logic                                 # the same
    python3 benches/logic.py [FOLDER]          # in $SIGNOFF_DIR, or FOLDER, or build/logic

The output ends with ``cases = 90``, ``failures = N`` and
``reset_unknowns = N``. The bench exits non-zero when Icarus, cocotb or a
plant table is missing, or when a simulation does not finish. It takes about
180 CPU seconds, most of it in the plant.

8. Settling run for the model
=============================

The model bench runs the logic from reset with a plant table for its
``settle`` and ``calibration`` rows, with the command below.

::

    python3 tb/run.py settle --plant model/plant_ss_cold.json --n 16,20,24 --out RESULT.json [--dir FOLDER]

For each N it runs one cocotb case from reset with ``auto_cal`` on and the
monitor off, records the plant's phase error every period for 1200 cycles
after the release, and writes the fields in the table below to
``RESULT.json`` under ``runs`` and the value of N.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Field
     - Meaning
   * - ``settle_ns``
     - Time from the edge where the band search starts to the first period
       from which the phase error stays within 1 ps of its final value to the
       end of the record (at least 10 periods). The final value is the median
       of the last 10 periods. ``null`` after ``cal_fail``.
   * - ``final_phase_ps``
     - That final value
   * - ``band``, ``rc``, ``trim``, ``fine``, ``dir``
     - Codes at the release
   * - ``vctrl``
     - The plant's ``vctrl`` at the end of the record
   * - ``cal_fail``
     - Whether ``cal_fail`` rose
   * - ``locked``
     - ``locked`` at the end of the record

The environment variable ``PLANT_DIR`` names another folder that holds
``plant.py`` and its tables (default ``model/``).

9. Loop run wrapper
===================

``tb/loop_close.sv`` brings ``pll_ctrl`` into an ngspice deck through
``d_cosim``. It has one input vector and one output vector and a timescale
of 1 ps / 1 ps. It resets the logic over four reference edges, loads the
calibrated codes into the sequencer's and the band search's registers with
the loop parked, waits ``hold`` periods, and then starts the closing step of
section 5. From there on the logic's own closing sequence and lock detector
run.

The codes are given as parameters or as plusargs in ``sim_args``, as listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Plusarg
     - Default
     - Meaning
   * - ``+band=``, ``+rc=``, ``+trim=``
     - 8, 8, 32
     - Band, RC trim and offset trim codes
   * - ``+fine=``, ``+dir=``
     - 0, 0
     - Fine preset code and direction
   * - ``+ndiv=``
     - 24
     - N, which sets ``p`` and ``s``
   * - ``+hold=``
     - 8
     - Parked periods after the load, before the closing step
   * - ``+auto_cal=``
     - 0
     - Recalibration on a loss of lock (the monitor is off)

The input vector is ``in[3:0]`` = {``coincide``, ``cmp_q``, ``fb``, ``ref``}.
A bit counts as 1 only when it is 1, because an ``adc_bridge`` passes through
the unknown state between its thresholds and Verilog would take that as a
second edge. The output vector is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bits of ``out``
     - Pins
   * - 31, 30
     - ``alarm``, ``locked``
   * - 29:27, 26:24
     - ``s``, ``p``
   * - 23 to 15
     - ``cmp_clk``, ``int_rst``, ``ofs_en``, ``det_en``, ``det_rst``,
       ``div_rst``, ``pfd_rst``, ``park``, ``cal_en``
   * - 14, 13:8
     - ``dir``, ``fine``
   * - 7:4, 3:0
     - ``rc``, ``band``

``trim``, ``mode``, ``thr`` and ``thr_neg`` are not on the vector, because
the Icarus interface of ``d_cosim`` stops with a port wider than 32 bits.
Through the run they hold the loaded trim, ``mode`` 0 while parked and 1 from
the release, and no threshold. The deck ties them to those levels.

The wrapper is compiled with Icarus and loaded by its file name. In the
``d_cosim`` element the nodes of each vector are listed from the most
significant bit, as below.

::

    iverilog -g2012 -o loop_close tb/loop_close.sv rtl/compare_step.sv rtl/band_search.sv \
        rtl/pll_seq.sv rtl/lock_detect.sv rtl/ref_watchdog.sv rtl/monitor_sched.sv \
        rtl/pll_regs.sv rtl/pll_ctrl.sv

    abridge [coincide_a cmp_q_a fb_a ref_a] [coincide cmp_q fb ref] bridge_in
    .model bridge_in adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p
    alogic [coincide cmp_q fb ref]
    +      [alarm locked s2 s1 s0 p2 p1 p0 cmp_clk int_rst ofs_en det_en det_rst div_rst
    +       pfd_rst park cal_en dir f5 f4 f3 f2 f1 f0 r3 r2 r1 r0 b3 b2 b1 b0] logic
    .model logic d_cosim simulation="ivlng" sim_args=["loop_close" "+band=5" "+fine=17" "+ndiv=20"]

The digital outputs go to the analog pins through a ``dac_bridge``. The deck
``tests/cases/loop_close_cosim.cir`` is a complete example, which the test
``tests/test_rtl_loop_close.py`` runs in ngspice with an aligned feedback
pulse: the divider is released at 55.4 ns, the PFD, the pump and the preset
switch 1.6 ns later, and ``locked`` rises at 874.6 ns. The simulation time
step must resolve the feedback edge near the reference edge.

10. Synthesis check
===================

``tests/test_rtl_synth.py`` reads the RTL into Yosys with ``read_slang``,
runs ``synth -top pll_ctrl`` and ``check -assert``, and fails on any latch
cell, on a combinational loop (the form that an incomplete ``always_comb``
takes through ``read_slang``), on a Yosys error, or when Yosys is missing.
