# Regulator pole read low from a one-pole fit

**Seen.** The first regulator step run (vctrl up 20 mV at 2.5 ns, band 3, tt)
gave a pole of 56 MHz from a one-pole fit of the ring's period-by-period
frequency, against the 200 MHz of the plan.

**Cause.** The response is second order and rings: it overshoots the final
frequency by about a quarter of the step and settles only after 10 ns. The
run also stopped 5.5 ns after the step, on the overshoot, and the ring had not
settled from its start-up by 2.5 ns (11 MHz of drift in the last nanosecond).
The one-pole fit took the overshoot for the final value.

**Fix.** The step is applied at 4 ns and the run lasts 16 ns. The frequency is
fitted to an underdamped second-order response, which gives 132 MHz natural
frequency and a damping of 0.39 at tt. The loop equations use both, and the
plant uses the single pole of the same low-frequency phase lag,
`wn / (2 zeta)`, 170 MHz at tt.
