# Model agreement against a plant table with the old C1

**Seen.** The `loop` bench at tt with the loop filter's C1 at 102 pF
(`signoff sim signoff/stravik.toml loop --corner tt`, schematic) settled
462 ns after the release and locked, but `agree_pct` read 39.2 % against
the limit of 20. The settling run's phase error peaked at 322 ps and fell
faster than the linear model's, which peaked at 343 ps and kept a slower
tail (`lock.png` of that run).

**Cause.** The model side of the comparison reads C1 from the corner's plant
table, and the tables in `model/` were written before C1 was lowered. They
still hold `c1_f` = 133 pF at every corner, while the schematic and the
model's own parameters hold 102 pF. The same settling-run record compared
with the same linear model at 102 pF gives 15.7 % (computed from the run's
saved waveform with only `c1_f` replaced, no new simulation).

**Fix.** None in the bench, which keeps reading the plant table as the
model does. The plant tables must be regenerated (`make plant`) at each
corner with the new C1 before the agreement row is judged.
