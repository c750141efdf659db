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
     - open: the model bench is not built (pending)
   * - DR-2
     - C1 + C2 could not be preset from a resistor string inside the search,
       so vctrl sat near 0.1 V and every decision read slow.
     - blocks calibration
     - Buffered preset DAC under 30 ohm switched onto C1 and vctrl, asserted
       from reset through a start-up count sized at ss_cold.
     - presetdac and lf start-up bench at ss_cold; model cold start; logic
       bench start-up sequence
     - partly built: presetdac and lf exist; the start-up count is logic
       (pending)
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
     - open: the logic is not built (pending); the threshold leg is in mpump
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
     - open: the model and the trim sequence are not built (pending)
   * - DR-7
     - Phase margin 51.5 degrees at the plan's top crossover with passives
       +20 %.
     - blocks phase_margin
     - Crossover lowered (DR-1) and RC trim (DR-6); excess phase counted at
       the highest crossover.
     - model phase_margin row
     - open: the model bench is not built (pending)
   * - DR-8
     - The whole transistor loop did not fit the CI budget at 1 ps steps.
     - blocks CI
     - The loop run starts from the measured band and control voltage with a
       50 ps phase error and uses the largest accurate step; its CPU time is
       measured at tt first.
     - loop bench, CPU minutes in its log and in the README
     - open: the closed-loop part of the tt run costs more than the 30
       CPU-minute budget (43.6 minutes in the first whole-loop run, the
       latest figure in the README); the two-run form is pending
   * - DR-9
     - The jitter sum reached 3.3 to 3.9 ps with Kvco at 25 GHz/V.
     - degrades jitter
     - DR-5 halves Kvco and the ring gets 4 mW.
     - model jitter row
     - open: the model bench is not built (pending)
   * - DR-10
     - A stopped reference or an NDIV change while locked was silent.
     - degrades function
     - Watchdog on the feedback clock, lock loss raises the alarm and
       recalibrates, an NDIV write recalibrates.
     - logic bench cases
     - open: the logic is not built (pending)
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
     - open: the band search, the model and an upward preset range are not
       built (pending)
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
     - fixed in pfd and the loop bench; the model sequence is pending
   * - R2-4
     - Windowed lock counts never see a lasting error below 1.56 %, so a loop
       slipping one cycle every 320 ns stays locked.
     - degrades function
     - A running difference of feedback and reference counts from lock,
       never cleared by window; locked clears at two either way.
     - logic bench case "lasting 1 % error"
     - open: the logic is not built (pending)
   * - R2-5
     - The RC trim reset the integrator to vmid and compared with vmid, so
       every code and passive value gave the same answer.
     - blocks settle and phase_margin at the passive corners
     - For the trim the integrator resets to a rail and its charging current
       scales with rc[2:0]; the model takes its trim code from that
       comparison on transistors.
     - RC-trim bench at every corner
     - open: the trim comparison is not built (pending); the loop bench takes
       the code from the corner's passive scale
   * - R2-6
     - Comparator offset alone (4 mV sigma at 0.5 V/ns) is the whole 0.25 %
       fine-preset budget, and the settling row has no mismatch.
     - blocks settle for real parts
     - Trim the comparator offset at power-up with the reference on both
       detector inputs; start the settling model from the three-sigma preset
       error.
     - monitor and model rows with mismatch seeds
     - open: offset trim and the model are not built (pending)
