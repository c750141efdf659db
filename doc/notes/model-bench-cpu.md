# Model bench CPU time

**Seen.** The model bench took 43 to 47 minutes of wall time a corner in a CI
run, the longest bench of that run. A profile at tt of the same code on this
machine (each step run alone, one ngspice run at a time, CPU time of the
process and its children) gave 34.7 CPU minutes:

| Step | CPU s |
|---|---|
| oscillator tuning, 16 bands by 5 vctrl points | 184 |
| regulator step | 10 |
| RC trim search | 103 |
| pump and filter R | 9 |
| preset DAC, whole bench | 742 |
| detector, 26 cases | 394 |
| divider, lock runs and speed search | 488 |
| model sequence at every N | 32 |
| logic sequence at every N, both residual signs | 119 |

**Cause.** The bench called each block bench's `measure()`, which runs the
whole row set of that bench. The plant fit reads far less: the preset DAC's
LSB each way and its MSB settling, not the 64-code staircases, the full-scale
steps and the start-up run; the detector's gain and offset at the two
latencies (the +-1 % cases) and the sign map at the greatest latency, not the
cases at the least latency beyond +-1 %; the divider's latency at the lock
rate, not its speed search.

**Fix.** The bench runs only those cases, through the block benches' own
decks and helpers: `detector.run_case` for 15 cases, `divider.run_divider` at
N = 24 and 7.5 GHz with the lock band's regulator voltage at vmid (taken from
the tuning run), and a preset deck of codes 0, 32 and 63 and one of the four
MSB steps into the filter, each held for the logic's wait of eight reference
periods. The rows of those blocks stay with their own benches. The runs go
in two lanes of one ngspice each (oscillator, regulator and divider in one,
trim, pump and preset in the other, the detector cases to whichever is free),
and the logic sequence runs both residual signs side by side. `PLL_JOBS=1`
keeps the bench to one ngspice at a time.

A serial profile of the first cut at tt (two divider runs, 30 ns preset
windows), with the machine loaded by other runs, gave 17.7 CPU minutes, and
its plant table matched the CI run's within 1e-8 relative for the pump,
filter, regulator and detector values, 0.002 % for the DAC steps, 0.13 % for
the DAC time constant and 0.6 % for the divider latency (55.5 against
55.9 ps, from the lock runs at the lock band's vreg instead of the fastest
state's). Its model figures equal the CI run's.
