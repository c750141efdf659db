# Model bench CPU time

**Seen.** The model bench took 43 to 47 minutes of wall time a corner in a CI
run, the longest bench of that run. A profile at tt of the same code on this
machine (each step alone, one ngspice run at a time, CPU time of the process
and its children) gave 34.7 CPU minutes, most of it in runs whose results the
plant fit never reads.

**Cause.** The bench called each block bench's `measure()`, which runs every
row of that bench. The fit reads far less: the preset DAC's LSB each way and
its MSB settling, not the 64-code staircases, the full-scale steps and the
start-up run; the detector's gain and offset at the two latencies (the
+-1 % cases) and the sign map at the greatest latency, not the other cases at
the least latency; the divider's latency at the lock rate, not its speed
search.

**Fix.** The bench runs only those cases, through the block benches' own
decks and helpers: `detector.run_case` for 15 cases, `divider.run_divider` at
N = 24 and 7.5 GHz with the lock band's regulator voltage at vmid (from the
tuning run), and a preset deck of codes 0, 32 and 63 and one of the four MSB
steps into the filter, each held for the logic's wait of eight reference
periods. The rows of those blocks stay with their own benches. The runs go
in two lanes of one ngspice each (oscillator, regulator and divider in one,
trim, pump and preset in the other, the detector cases to whichever is free),
and the logic's sequence runs both residual signs side by side. `PLL_JOBS=1`
keeps the bench to one ngspice at a time.

The table below gives the CPU seconds of each step at tt before and after,
with one ngspice at a time. The first column is the profile of the old code;
the second is the `make plant` run of the new code (`PLL_JOBS=1`), read from
its run times, and its total is the bench's own `cpu_minutes` figure
(15.3). Both ran while other benches loaded the machine, more heavily
in the second run (the same tuning run took 184 s in the first and 248 s in
the second).

| Step | Before (s) | After (s) |
|---|---|---|
| oscillator tuning, 16 bands by 5 vctrl points | 184 | 248 |
| regulator step | 10 | 12 |
| RC trim search | 103 | 96 |
| pump and filter R | 9 | 6 |
| preset DAC | 742 | 167 |
| detector | 394 | 229 |
| divider | 488 | 31 |
| model sequence at every N | 32 | 28 |
| logic sequence at every N, both residual signs | 119 | 110 |
| total | 2081 | 918 |

The new tables match those of the CI run of the old code within 1e-8
relative for the tuning, pump, filter, regulator and detector values and the
sign map, 0.01 % for the DAC steps, 0.13 % for the DAC time constant and
0.9 % for the divider latency (55.4 against 55.9 ps at tt, from the lock run
at the lock band's vreg instead of the fastest state's). The ss_cold and
ff_hot runs of `make plant` printed 15.7 CPU minutes each, and the bandwidth,
phase margin, settling and calibration figures of all three runs equal the CI
run's.

All three totals were taken while other runs loaded the machine, and they are
just above 15 CPU minutes. Scaled by the two timings of the same tuning run
(184 and 248 s), the tt total would be near 11.4 minutes at the load of the
first profile; that is an estimate, not a run. The oscillator tuning, the
detector cases and the logic's sequence are now the largest parts, and they
are runs of other benches' decks.
