=============================
Stravik design review table
=============================

1. Findings on the plan
=======================

The plan was reviewed before design by reviewers who had only the
specification and the plan. Each finding below is a failing case that they
worked through, the fix taken into the plan, and the test or run that covers
it. A second review of the plan found six more cases, listed in section 2.
Status is as of the last landing and names the run where there is one.

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - Kvco scales with N and Icp was scaled with N too, so loop gain went as
       N: 9.5 MHz closed-loop bandwidth at tt, N = 24.
     - blocks bandwidth rows
     - Icp held over N; crossover 3.75 MHz, zero at fc/4, C2 pole at 6 fc;
       the model prints the closed-loop -3 dB bandwidth.
     - model rows bandwidth_low, bandwidth_high, phase_margin
     - the model bench prints bw_min_mhz and bw_max_mhz at every corner
       (README)
   * - DR-2
     - C1 + C2 could not be preset from a resistor string inside the search,
       so vctrl sat near 0.1 V and every decision read slow.
     - blocks calibration
     - Buffered preset DAC under 30 ohm switched onto C1 and vctrl, asserted
       from reset through a start-up count sized at ss_cold.
     - presetdac and lf start-up bench at ss_cold; model cold start; logic
       bench start-up sequence
     - built: 6-bit preset DAC and the logic's start-up count; the preset
       bench gives 8.7 to 24.8 ns from an empty filter outside sign-off,
       and the ss_cold start-up is not yet on the final bench
   * - DR-3
     - A third fb/2 edge inside the window at large negative error, and a
       clipped first pulse when the divider latency exceeded the integrator's
       linear range, both read slow.
     - blocks calibration
     - Each divided clock gated to one rise and one fall per window;
       calibration pump current lowered so that I_m/C_int * d stays linear.
     - detector bench rows calibration_sign and calibration_cases, every
       corner
     - met at tt, ss_cold and ff_hot: 0 sign errors in 20 cases each
       (``detector`` bench, schematic)
   * - DR-4
     - A sign-only search that ends at band 15 read fast there by
       construction, and band 0 was never measured.
     - blocks calibration at the end bands
     - A fifth comparison at the end band with an outward threshold of one
       band step (threshold leg thr1 in the replica pump).
     - logic bench cases for both end bands and for no fitting band
     - built in band_search with the end comparison and cal_fail (logic
       bench cases for both end bands and no fitting band); the sinking
       threshold leg is open (pending threshold_sign)
   * - DR-5
     - vreg = 1.5 vctrl asked for 0.84 V at the top of the window and doubled
       Kvco.
     - degrades range and jitter
     - vreg = vb + 0.6 (vctrl - vmid) with vb from the reference.
     - osc rows at every corner
     - built in ldo with a gain of 0.37 from vctrl to vreg; Kvco at the
       7.5 GHz point is 9.6 to 12.8 GHz/V over the corners and the osc rows
       are met at all three (``osc`` bench, schematic)
   * - DR-6
     - Settling from one band step took 1.25 us at ss_cold with passives +20 %.
     - blocks settle
     - Power-up RC trim, five-step fine preset to 0.25 %, in-phase divider
       restart at loop closing.
     - model settle row; RC-trim bench at every corner
     - RC trim built (rctrim bench); settle met with C1 at 102 pF (R3-3)
   * - DR-7
     - Phase margin 51.5 degrees at the plan's top crossover with passives
       +20 %.
     - blocks phase_margin
     - Crossover lowered (DR-1) and RC trim (DR-6); excess phase counted at
       the highest crossover.
     - model phase_margin row
     - the model bench prints pm_min_deg at every corner (README)
   * - DR-8
     - The whole transistor loop did not fit the CI budget at 1 ps steps.
     - blocks CI
     - The loop rows read the two-run form: a settling run with the ring,
       level restore and dividers in the phase domain (20 ps largest step)
       and ten transistor cycles in lock, side by side. The whole transistor
       loop is ``make loop``.
     - ``loop`` bench, CPU minutes of each run in its output and in the
       README
     - open: the settling run (35 to 45 ns parked, 600 ns window, closed by
       the logic under d_cosim) takes 26.2 to 27.0 CPU minutes and the ten
       cycles 11.9 to 14.4 under CI's load (clean-clone CI run of 330a015,
       2893 s of wall time); the whole transistor loop takes 180 to 198 CPU
       minutes a corner (pending loop_bench_cost, ci_wall_time,
       whole_loop_runs)
   * - DR-9
     - The jitter sum reached 3.3 to 3.9 ps with Kvco at 25 GHz/V.
     - degrades jitter
     - DR-5 halves Kvco and the ring gets 4 mW.
     - model jitter row
     - open: the noise part of the model is not built (pending
       model_noise)
   * - DR-10
     - A stopped reference or an NDIV change while locked was silent.
     - degrades function
     - Watchdog on the feedback clock, lock loss raises the alarm and
       recalibrates, an NDIV write recalibrates.
     - logic bench cases
     - met in the logic against the model's plant (logic bench cases
       reference stops, NDIV changed while locked, calibration cannot
       succeed)
   * - DR-11
     - The spur arithmetic used the doubled Kvco.
     - cosmetic
     - Recomputed at 12 GHz/V: -32 dBc is 1.31 mV of ripple.
     - spur row of the loop bench
     - the loop bench prints spur_dbc at every corner; see the README

2. Cases from the second review
===============================

A second reading of the plan found the cases below. Each was entered in the
words of the project. Where the part that it concerns is built, the fix is in
that part; where it is not, the rule stands in the part's description and the
case stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R2-1
     - At ss_cold the search runs at vmid, where band 0 may run near 5.1 to
       5.6 GHz, so the search ends at band 0, reads slow and sets cal_fail
       although a control voltage above vmid would lock.
     - blocks calibration at ss_cold
     - Search the preset upward towards 0.8 VDD when band 0 is slow at vmid,
       with 0.25 % steps; cal_fail only if still slow there, counted in
       model.cal_failures.
     - model calibration row; logic bench case "band 0 slow at vmid"
     - fixed: dir = 1 takes the preset DAC up to 0.8 VDD and the band
       search uses it (logic bench case band 0 slow at vmid)
   * - R2-2
     - A prescaler without reset delays a divider restart by up to four
       oscillator cycles, so the integrator clips in calibration and the loop
       closes up to 0.8 ns out of phase.
     - blocks calibration and settle
     - The prescaler resets with the counters (rst); the detector bench uses
       the greatest latency plus one oscillator period.
     - detector bench at the greatest latency (0.6 ns); divider bench restart
       time
     - fixed in prescaler and detector bench
   * - R2-3
     - A PFD with no reset can hold UP from the closing restart and pull the
       loop in a whole reference period.
     - blocks settle
     - PFD reset input held through the restart and released midway between
       reference edges before the first aligned pair.
     - loop bench (the release sequence is the one the bench drives); model
       sequence
     - fixed in pfd, the logic's closing sequence and the model's plant;
       the loop bench plays the same release
   * - R2-4
     - Windowed lock counts never see a lasting error below 1.56 %, so a loop
       slipping one cycle every 320 ns stays locked.
     - degrades function
     - A running difference of feedback and reference counts from lock,
       never cleared by window; locked clears at two either way.
     - logic bench case "lasting 1 % error"
     - fixed: running count from release in lock_detect (logic bench,
       lasting 1 % error case)
   * - R2-5
     - The RC trim reset the integrator to vmid and compared with vmid, so
       every code and passive value gave the same answer.
     - blocks settle and phase_margin at the passive corners
     - For the trim the integrator resets to a rail and its charging current
       scales with rc[2:0]; the model takes its trim code from that
       comparison on transistors.
     - RC-trim bench at every corner
     - fixed: the ramp mode is in the measure pump and the rctrim bench
       picks codes 8, 15 and 0 at the sign-off corners; the loop bench
       takes the same codes from the passive scale
   * - R2-6
     - Comparator offset alone (4 mV sigma at 0.5 V/ns) is the whole 0.25 %
       fine-preset budget, and the settling row has no mismatch.
     - blocks settle for real parts
     - Trim the comparator offset at power-up with the reference on both
       detector inputs; start the settling model from the three-sigma preset
       error.
     - monitor and model rows with mismatch seeds
     - built: 6-bit trim with the reference through a copy of the divider
       path; the residual is over its budget (offset bench, pending
       offset_residual)

3. Findings on the first loop
=============================

The first transistor loop was reviewed by reading its schematics, benches,
design notes and run figures. The findings below, and the cases that the
block benches found while the repairs were made, carry the same columns.
Status names the bench and corner of the figure, all from the schematic
unless marked as the model.

The table below lists the findings on the first loop.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R3-1
     - Park switched every pump leg off, so the replica OTA railed. The
       first-cut pump gave 0.2 uA of up current against 41.5 uA in the
       first period after unpark and was 19.6 % short after 10 ns (tt).
     - blocks settle
     - Park acts on the steering drive only, so both legs dump into the
       replica node and its OTA stays in regulation.
     - project row pump_unpark (``pump`` bench, every corner)
     - fixed: 1.18 % at tt (``pump`` bench); 1.12 % at ss_cold and 0.57 %
       at ff_hot from the same script outside sign-off. Every loop deck
       starts the pump, its bias, vmid and the integrators from zero
       (``tests/test_tworun.py``, ``loop`` bench at every corner)
   * - R3-2
     - The divider was shown only to 8 GHz at ff_hot and 10 GHz at ss_cold,
       while the ring's fastest state reaches 21.1 and 11.0 GHz, and the
       detector bench stopped at +-45 %.
     - blocks calibration
     - The divider bench searches the highest frequency at which N = 16,
       20, 21 and 24 count right, against band 0 at 0.8 VDD at the same
       corner; the detector bench adds +150 %, -50 % and -70 %.
     - project row divider_speed; detector rows calibration_sign and
       calibration_cases
     - met: margin 133, 133 and 81.7 % at tt, ss_cold and ff_hot
       (``divider`` bench, no circuit change); 0 sign errors in 26 cases
       at every corner (``detector`` bench)
   * - R3-3
     - The settling budget held only at nominal values: Kvco 30 % low, a
       -1 % residual and 0.26 ns of restart latency gave about 1070 ns.
     - blocks settle
     - The settle row is taken from the logic's own sequence at the worst
       N, from the residual at three sigma, with DAC-settled fine steps and
       the plain-sign comparison at an end band.
     - model row settle
     - met with C1 at 102 pF in the filter: 777.6, 851.2 and 921.6 ns at
       tt, ss_cold and ff_hot, worst N, phase margin at least 58.3 deg
       (model bench on the schematic, ``make plant``); 1037, 1078 and
       995 ns with 133 pF
   * - R3-4
     - The linear RC trim had steps of 18.75 to 8.8 % and tt sat on a
       decision boundary.
     - blocks settle
     - 4-bit geometric trim, k = 0.64 * 1.0575**code, in the pump, the
       filter and the measure pump's ramp, sized so the ramp meets vmid
       away from a code boundary at tt.
     - project rows rc_trim_low and rc_trim_high (``rctrim`` bench)
     - met at the sign-off corners: codes 8, 15 and 0, R*C1 -0.10, -2.73
       and 0.00 % (``rctrim`` bench); misses at the crossings and Icp*R
       is not held (pending rc_trim_crossings, pump_icp_corners)
   * - R3-5
     - A 4-bit trim could not reach the fine preset's accuracy, and the
       divider's latency term was never trimmed.
     - blocks settle
     - 6-bit comparator trim beside the input pair; during the trim the
       detector's feedback input takes the reference through a copy of the
       divider's ck-to-fb path.
     - project row offset_residual (seed run of the ``model`` bench, 20
       seeds)
     - built; not met: 4.24, 6.23 and 2.95 % at three sigma with the pumps
       biased by ``iref`` (model bench), set by the measure pumps' mismatch
       (pending)
   * - R3-6
     - The lock count changed inside the synchroniser's aperture in lock.
     - degrades lock detection
     - The count is sampled half a reference period from the feedback
       edge.
     - logic bench case with the feedback edge within +-20 ps, jittered
     - met (``logic`` bench, 0 failures of 60 cases)
   * - R3-7
     - The monitor stopped when lock was lost, before two flags of one
       sign could raise the alarm.
     - loses the monitor
     - The monitor runs whenever enabled after the first lock and starts
       at a phase coincidence; its detector is released on the falling
       reference edge so a lagging feedback edge pairs right.
     - logic bench cases of an unlocked drift at +-3 %
     - met in the logic against the model's plant (``logic`` bench); the
       monitor's transistor bench is not built (pending)
   * - R3-8
     - The loop bench chose its own band, control voltage and RC code and
       started unparked.
     - bench honesty
     - Loop runs start parked from the model's calibration codes.
     - ``loop`` bench prints its codes
     - fixed: the ``loop`` and ``wholeloop`` benches take band, rc, fine
       code and direction from the model's sequence on the corner's plant
       table and print them (2, 8, 30, down at tt; 0, 15, 32, down at
       ss_cold; 7, 0, 2, down at ff_hot)
   * - R3-9
     - The threshold legs only raise vr.
     - blocks the monitor's -theta
     - A sinking leg of each weight.
     - detector and monitor benches at both thresholds
     - open (pending threshold_sign)
   * - B-1
     - A very slow oscillator whose feedback edges miss the window nets
       one period on the fast side (about +130 % at ss_cold, N = 24).
     - blocks calibration
     - A search step reads slow when fewer than two feedback edges fall
       in the window.
     - logic bench case no_band_fits_slow
     - fixed (``logic`` bench)
   * - B-2
     - The RC ramp ran for 8 reference periods in the logic and the model
       but the measure pump is sized for one, so every code read high.
     - blocks the RC trim
     - One period in the logic, the plant and the model.
     - ``logic`` bench, ``rctrim`` bench
     - fixed
   * - B-3
     - The preset DAC's span below vmid must cover the band 0 to band 1
       step at ss_cold (106 mV), and band 0 can be slow at vmid.
     - blocks calibration
     - 6-bit DAC, 0.2 VDD below vmid or up to 0.8 VDD with dir.
     - project rows preset_settle and preset_monotonic (``preset`` bench)
     - met outside sign-off at the three corners and at the slow, hot,
       0.665 V crossing (largest fine step 5.4 to 15.7 ns)
   * - B-4
     - The measure pumps' up/down currents mismatch 25.7 % one sigma a pump
       in calibration (tt), and the trim cancels that charge at the copy
       path's 40 ps while a calibration comparison runs at about 0.15 ns.
     - blocks settle and calibration at three sigma
     - Larger sources halve the residual (2.23 % at tt, run folder only) but
       cannot reach 0.3 %; steered sources or an up/down balance trim are
       the next attempt.
     - project row offset_residual
     - open (pending offset_residual, measure_pump_matching)
   * - B-5
     - The monitor legs mismatch 19.0 % one sigma a pump at tt.
     - risks the monitor rows
     - As B-4.
     - monitor bench, when built
     - open (pending measure_pump_matching)
   * - B-6
     - The plant tables held the preset DAC's downward step as the first
       cut (0.3 VDD over 63 codes) while the drawn DAC spans 0.2 VDD, so the
       model's fine code started the tt loop 3.07 % fast.
     - degrades settle and model agreement
     - The model bench fits both steps from the preset DAC at the corner and
       the plant tables were regenerated (``make plant``).
     - ``loop`` bench codes and agree_pct
     - fixed: fine codes 30, 32 and 2; agreement 12.3 % at tt and 6.6 % at
       ff_hot (700 ns window runs of the ``loop`` bench)
   * - B-7
     - The model bench ran every row of every block bench, 34.7 CPU minutes
       at tt and the longest bench of CI.
     - blocks CI
     - It runs only the cases that the plant fit reads.
     - ``tests/test_model_bench.py``, ``make plant``
     - fixed: 15.3 to 15.7 CPU minutes on a loaded machine
   * - B-8
     - The settling run stopped with "timestep too small" on the reference
       buffer at every largest step above 4 ps with default tolerances.
     - blocks CI
     - 20 ps with trtol=1 and reltol=1e-4, and a 1 pF guide on the
       behavioural feedback clock so the step control sees its edges.
     - ``loop`` bench at every corner
     - open: with the reference onto the ref pin, 0.22 to 0.46 ps against
       a 4 ps run over 13 cycles at tt, where 0.2 ps is wanted (pending
       loop_bench_cost)
   * - B-9
     - The parked whole loop stopped 4.1 ps into the run on the reference
       input.
     - blocks the whole loop
     - The reference buffer starts in its low-input state, and the first
       step is 0.02 ps.
     - ``wholeloop`` bench
     - fixed at tt, ss_cold and ff_hot (runs past their start)
   * - B-10
     - The pump's replica OTA took 96, 142 and 62 ns from zero at tt,
       ss_cold and ff_hot (2 pF compensation, 4 uA tails), and the ten
       transistor cycles ran the 7.5 GHz ring through that wait.
     - blocks CI, lengthens the IP's start-up count
     - OTA tails at 12 uA with a 667 fF compensation capacitor, and a
       start-up mirror that charges it only while the up-leg bias is far
       from its level (62 nA of leakage at ff_hot in operation).
     - start-up deck and ``pump`` bench at every corner; ``loop`` bench
     - fixed: unparked 12.7, 18.3 and 8.2 ns with this pump; with the
       separate dump node of B-12 the replica node settles in 15.2, 18.4
       and 14.5 ns parked or not, and the settling run waits 35, 45 and
       30 ns in place of 110, 160 and 80 ns
   * - B-11
     - The d_cosim closing of the settling run left dir, rc3 and fine bit 5
       undriven and held every logic output 1 ns after its clock edge (the
       model's default delay); a code load in the parked wait stopped the
       run at its 20 ps step.
     - blocks the logic's closing
     - Every code pin is driven, the output delay is the logic's 40 ps, and
       the wrapper puts the calibrated codes on its outputs from the start.
     - ``loop`` bench prints closed_by_logic; ``tests/test_rtl_loop_close.py``
     - fixed: d_cosim costs about 6 % more CPU than the PWL closing over
       the first 200 ns at tt
   * - B-12
     - The main legs' dump switches fed the replica node, so an up pulse
       took 40 uA out of its 1 pF and the replica OTA raised the up legs'
       current within the pulse, from 40 to 58 uA over 300 ps at tt. The
       settling run's pump gain read 44.4 uA against 39.6 uA, and
       model_agreement read 36.8 and 36.1 % at tt and ss_cold.
     - blocks model_agreement
     - The dump switches feed their own node with 3 pF, held at vctrl by a
       unity follower. The replica node carries only the replica legs
       (250 fF), and the OTA and follower see vctrl through a 2 ns filter.
     - ``pump`` bench row pump_linearity at every corner; ``loop`` bench
     - fixed: incremental current within 0.88, 1.09 and 0.91 % of the DC
       leg current (pump bench, tt, ss_cold, ff_hot); with B-13 the loop
       bench agrees within 6.0, 8.2 and 2.8 % (500 ns window runs); the
       follower leaves vdump 2.0 to 5.4 mV above vctrl (pending
       pump_follower_offset)
   * - B-13
     - The model joined each band's five tuning points with straight lines.
       At band 2, tt, the lock point came out 3.5 mV low, so the settling
       run, started from the model's fine preset, closed 1.1 % slow and its
       phase error swung from 177 to 302 ps.
     - degrades model_agreement and the settling run's length
     - Tuning curves are monotone cubics through the measured points.
     - ``tests/test_plant.py``; ``model`` and ``loop`` benches
     - fixed: the loop bench at tt closes 0.14 % fast and agrees within
       8.8 % (old pump); settle reads 819.2, 998.4 and 838.4 ns at tt,
       ss_cold and ff_hot (model bench), met at ss_cold by 1.6 ns
   * - B-14
     - The ten transistor cycles started at the fit's lock point, which the
       oscillator bench reads 1.5 to 4.5 ns after the ring starts, before
       the regulator has settled. At tt the ring ran 0.64 % slow and the
       phase error grew from 64 to 224 ps over the ten cycles.
     - degrades the spur and lock figures
     - The cycles start at the lock point of two 30 ns oscillator runs
       either side of the fitted vctrl, read from 10 to 30 ns.
     - ``loop`` bench (cycle_error_first_ps, cycle_error_last_ps),
       ``tests/test_tworun.py``
     - fixed at tt (84 to 94 ps); at ss_cold the error still grows from 49
       to 102 ps while vreg settles (pending cycles_start_settling); the
       plant tables carry the same early reading (pending
       osc_tuning_settle)
   * - B-15
     - The offset bench ran the whole compare path for each of its six trim
       trials, 27.6 CPU minutes a corner.
     - blocks CI
     - A trial runs the path only when the comparator alone, with its
       inputs floating, turns within 0.5 mV of the path's reading; the
       rest take the comparator's decision.
     - ``offset`` bench (trials_predicted, trials_simulated) at every
       corner, ``tests/test_offset_guard.py``
     - fixed: 19.8, 20.8 and 20.6 CPU minutes, every seed's trim decisions
       equal to the full bench's at tt, ss_cold and ff_hot
   * - B-16
     - Loop decks from the DC operating point in place of a start from
       zero: the whole core has no operating point by Newton, gmin or
       source stepping, because of the comparator's latch, and d_cosim
       holds the logic's pins at 0 V through it.
     - CI cost
     - none; both decks start from zero with uic
     - none
     - open (design note on the loop decks' start from the operating point)


4. Findings on the calibrated loop
==================================

The calibrated loop (logic, fitted model, two-run loop rows at every corner)
was reviewed by reading its schematics, benches, RTL and model, by running
the logic on cases that its own bench did not name, and by recomputing the
model's figures. The findings below carry the same columns. Where a finding
is repaired by the revised frequency comparison (swapped comparisons,
matched pump bias, fast acquisition), its status says so and the part stands
in ``signoff/pending``. Figures are from the schematic unless marked as the
model, and name their bench.

The table below lists the findings on the calibrated loop.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R4-1
     - The settle row took the fine preset's residual at its 0.3 % budget
       while the offset bench measured 4.11 to 5.23 % at three sigma. At
       the measured residual ss_cold N = 22 settled in 1401.6 ns.
     - blocks settle, bandwidth and phase margin
     - The model bench makes the offset seed run itself and takes the
       residual, the comparator sigma and the trim step from it. The offset
       bench is folded into the model bench.
     - ``model`` bench prints ``residual_used_pct`` beside ``settle_ns``;
       ``tests/test_model_bench.py``
     - built; settle, bandwidth_low and phase_margin not met at ss_cold
       (2041.6 ns, 2.72 MHz, 47.4 deg at N = 21, residual 6.23 %, model
       bench); met at tt and ff_hot (pending)
   * - R4-2
     - Each measure pump's up and down currents differ by about 25 % one
       sigma, and that charge scales with the common pulse width, so the
       trimmed decision is 14 times off its budget and the monitor cannot
       meet its row.
     - blocks settle and the monitor rows
     - Swapped comparisons, A B B A on four divided periods from one
       restart, an enlarged pump bias chain, a four-window monitor
       comparison at a quarter current.
     - ``offset_residual`` from the model bench's seed run; monitor bench
     - open: the revised frequency comparison is the next repair
       (pending swapped_comparison, monitor_abba)
   * - R4-3
     - The detector and offset benches fed each measure pump an ideal
       10 uA, while the IP takes them from two 4-fin legs of ``iref``.
     - hides mismatch, blocks the monitor
     - Every deck that holds a measure pump instantiates ``iref`` and the
       seed run draws ``iref``'s devices. One matched pair of legs for
       both pumps is the circuit part.
     - ``tests/test_offset.py`` (every ``iref`` device seeded),
       ``tests/test_detector.py``; model bench seed run
     - bench part fixed: residual 4.24, 6.23 and 2.95 % at tt, ss_cold and
       ff_hot, 0 sign errors in 26 cases at every corner (``detector``
       bench); the matched pair is open (pending matched_pump_bias)
   * - R4-4
     - ``pump_linearity`` was read with vctrl held by an ideal source.
     - bench honesty
     - The stepped run drives the IP's loop filter, preset through its own
       switch, and reads the charge at the filter's pin.
     - project row pump_linearity (``pump`` bench)
     - bench fixed; not met: 2.72, 2.12 and 2.95 % at tt, ss_cold and
       ff_hot, down side (pending pump_linearity)
   * - R4-5
     - The agreement row built the model's closing offset from the model's
       own Kvco, so a gain doubled or halved still agreed within 20 % at
       ff_hot, and the model's step response had no sampling delay.
     - bench honesty
     - The closing offset is read from the settling run's first divided
       period; the model's step and ramp carry the half-period delay as a
       Pade term.
     - ``tests/test_tworun.py`` (gain doubled and halved under a closing
       offset reads over 20 %), ``tests/test_loopgain.py``
     - fixed; model_agreement now misses at tt and ff_hot because the first
       divided period already holds the pump's first correction (pending
       model_agreement)
   * - R4-6
     - Kvco at each lock point was the slope of a cubic through points read
       before the regulator settled.
     - degrades bandwidth figures
     - The oscillator bench starts the regulator under the running load and
       checks each point settled in two read windows; the model bench takes
       Kvco at every calibrated point from two settled runs either side.
     - ``osc`` bench (``settle_change_max_pct``), ``tests/test_osc.py``;
       model bench per-N Kvco lines
     - fixed for bandwidth and phase margin; the logic's sequence still
       runs on the tuning cubic (pending model_settle_gain)
   * - R4-7
     - The loop and logic benches read committed plant tables that nothing
       compared with the model bench's fit.
     - stale-data hazard
     - The model bench compares its fresh table with the committed one
       within a stated tolerance a parameter and fails past it.
     - ``model`` bench at every corner, ``tests/test_plant.py``
     - fixed; the tables were regenerated with ``make plant``
   * - R4-8
     - The watchdog sampled a toggle of the rising reference edge on the
       rising feedback edge, so a jittered lock raised ``ref_lost`` in four
       of eight seeds.
     - false alarm in lock
     - It samples a Gray count of the reference made on the falling edge,
       seen at every period ratio from 0.15 to 7.5.
     - logic bench cases jittered_edge_held (eight seeds) and
       feedback_at_half_rate; ``tests/test_rtl_watchdog.py``
     - fixed (``logic`` bench)
   * - R4-9
     - A closed loop that never locks stayed silent.
     - loses the alarm
     - Acquisition timeout of eight windows from the release, handled as a
       loss of lock.
     - logic bench case acquisition_timeout
     - fixed (``logic`` bench; every honest lock comes 258 cycles after
       the release, against 512)
   * - R4-10
     - The settling run closes at 173 to 210 ps of phase error against the
       100 ps of the budget.
     - degrades settle
     - Fast acquisition after the release.
     - ``loop`` bench closing figures; settle row
     - open: next repair (pending fast_acquisition)
   * - R4-11
     - A swapped comparison from two restarts does not cancel the pump
       term.
     - blocks the residual
     - A B B A on four consecutive divided periods from one restart.
     - seed run in swapped comparisons
     - open: next repair (pending swapped_comparison)
   * - R4-12
     - The monitor's A B B A fails at -3 % when the common width changes
       sign inside the four windows.
     - blocks monitor_detect
     - Each comparison starts on the side of the error it flags.
     - monitor bench at +-3 % and +-0.5 %
     - open: next repair (pending monitor_abba, monitor)
   * - R4-13
     - The last search step is a fine decision made in one window.
     - blocks the residual and settle
     - A swapped plain comparison at vmid after every search.
     - model calibration over the seed run's errors
     - open: next repair (pending swapped_comparison)
   * - R4-14
     - A boost returned at 10 ps leaves most of the settling to the locked
       loop.
     - blocks the settling budget
     - Hold the boost until the boosted loop settles within 1 ps, return
       it between PFD pulses under 0.3 fC.
     - pump and filter bench at the return; model settle
     - open: next repair (pending fast_acquisition)
   * - R4-15
     - The settle budget left out the end check and one preset DAC code.
     - degrades settle
     - The budget is stated at ss_cold, N = 23, with both.
     - model settle at the worst N of each corner
     - open: next repair (pending settle_budget_dac)


5. Findings on the honest-figures landing
=========================================

The changes that made every model figure rest on block runs at the corner
were reviewed by reading their benches, model, RTL, configuration and
pending list. The rows below carry the same columns and name the bench of
each figure, all from the schematic unless marked as the model.

The table below lists the findings on the honest-figures landing.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R5-6
     - The plant took ``theta_band`` at its first-cut 20 % and turned it
       round on ``thr_neg``, which the drawn comparison has no pin for; its
       leg only raises vr. At ss_cold, N = 24, a search ending in band 0 at
       -11.3 % keeps 3.0 % of margin on the drawn leg against a 6.23 %
       three-sigma residual, while the model passed with 20 %.
     - blocks calibration
     - The detector bench and the model bench's detector runs measure
       both thresholds with their legs asserted for one reference period
       (``thr1`` in the calibration mode, ``thr0`` in the monitor mode),
       as the shift of the turn from the plain +-1 % fit in the same mode.
       The plant takes them and ignores ``thr_neg``.
     - ``detector`` bench (``theta_band_pct``, ``theta_monitor_pct``);
       ``tests/test_detector.py``, ``tests/test_model_bench.py``,
       ``tests/test_plant.py``
     - fixed in the benches and the plant: 8.51, 8.57 and 8.43 % (band)
       and 1.38, 1.40 and 1.43 % (monitor) of period at tt, ss_cold and
       ff_hot (``model`` bench of ``make plant``). With them the model
       fails one calibration at ss_cold (N = 24, +3 sigma) and the logic
       bench misses 10 of 90 cases, each needing a threshold towards slow
       (pending threshold_sign, calibration, logic_bench)
   * - R5-7
     - Nine plant keys were first-cut while the README called every model
       input measured, and ``model_inputs`` named seven.
     - report honesty, degrades settle
     - ``pump.measure`` returns the PFD reset width and the model bench
       stores it as ``pfd_reset_s``; the thresholds and the monitor gain
       come from the detector runs. The README and ``model_inputs`` name
       the five inputs still first-cut.
     - ``tests/test_pump.py``, ``tests/test_model_bench.py``
     - fixed: reset 36.5 ps at tt from ``pump.measure`` and from the
       ``pump`` bench; five inputs still first-cut (pending model_inputs)
   * - R5-9
     - The pump-bias check read only the drift of ``ib_m`` and ``ib_r``, so
       a seed whose ``iref`` never started (a flat 0 V) passed, and its
       residual came out falsely small.
     - bench honesty
     - The check also bounds both levels at the release to 0.19 to
       0.435 V, 0.1 V beyond the nominal 0.292 to 0.333 V of the three
       corners.
     - ``tests/test_detector.py`` (flat 0 V, 0.10 and 0.60 V fail, the
       three nominal levels pass); detector and offset benches
     - fixed (design note on the pump-bias check's level)
   * - R5-10
     - The core drives no ``coincide`` and has no ``-theta`` leg, so the
       monitor never starts, and would flag a locked loop.
     - blocks the monitor
     - A coincidence output and a ``-theta`` leg.
     - logic bench monitor_quiet cases
     - open (pending monitor, threshold_sign)
