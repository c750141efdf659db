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

**Fix.** The loop run uses a 5 ps maximum step (27 points per 7.5 GHz cycle),
a 470 ns closed-loop window, and an open-loop pre-run that corrects the start
control voltage, so that the loop starts within 50 ps and a small frequency
error. The device count of every block in the loop is kept low.
