# Transistor loop cost per simulated nanosecond

**Seen.** A test deck of about 500 ASAP7 devices (a three-stage ring, a
150-inverter chain clocked at 312.5 MHz and 100 static inverters) took 8.6 s
of CPU per simulated nanosecond at a 2.5 ps maximum step, and 4 s/ns at 5 ps.
The phase-step settling of the loop from 50 ps to 1 ps is about 350 to 430 ns
(behavioural loop and linear model), so a whole transistor loop of that size
at 2.5 ps would take about 60 CPU minutes, twice the 30 minute budget.

**Cause.** The BSIM-CMG model evaluation dominates: the matrix solve was under
1 % of the run. Every device costs the same per iteration whether or not it
switches, and a looser `reltol` did not reduce the iterations per time point.
KLU was slower than the default solver on this deck.

**Fix, first part.** The loop run uses the largest step that ran cleanly
(5 ps, later 4 ps at ff_hot), and two open-loop pre-runs that correct the
start control voltage, so that the loop starts within 50 ps and with a
frequency error near 0.01 %. The first whole-loop run at tt (680 devices,
5 ps, 470 ns closed loop) locked and took 43.6 CPU minutes for the closed-loop
part alone, so the budget is still missed.

**Fix, second part.** The frequency-compare path idled through that run with
281 of the 680 devices. It was redrawn with 179 (static set-only latches in
the detector, two-device current sources in the pumps, a keeper latch in the
comparator), which leaves 547 devices in the loop deck. The closed-loop
window was cut to 380 ns from the start (it settled 216 ns after the PFD
release).

**Two runs.** Above 30 minutes the specification moves the loop rows to the two-run form, which the loop bench now runs. At tt its first settling run (behavioural ring, level restore and dividers, 110 ns parked and a 520 ns window at a 4 ps largest step) took 37.8 CPU minutes, and the ten transistor cycles after a 110 ns pump start-up took 17.2 CPU minutes. The settling run was not cheaper than the whole loop, because the step stayed at 4 ps and the 324 transistors left, 179 of them in the idle frequency-compare path, set the cost of each Newton iteration.

With the ring reduced to its phase and a 20 ps largest step (design note on the settling run's largest step), the settling run at tt with a 900 ns window took 41.5 CPU minutes, and the ten cycles took 29.9 CPU minutes, on a machine shared by eight single-threaded jobs. The fits at the corner add about 1.1 CPU minutes. Each run's CPU time is printed by the loop bench.
