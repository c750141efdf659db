# Logic bench: corners in threads

## 1. Observation

To shorten the planted fault's run in CI, the logic bench ran its three plant corners side by side in threads. Each corner got its own test folder, and all three shared one Icarus build. Run alone (`signoff sim signoff/stravik.toml logic`), the bench passed its 60 cases in 84 s of wall time on a loaded machine. The fault run (`signoff run signoff/stravik.toml --only faults`) stopped on the patched copy with "logic bench failed to run: 'PATH'". So the bench printed no figure, where it should have printed failures.

## 2. Cause

cocotb's runner changes the process environment while it starts a test. With three threads in one process, one thread can find PATH missing while another has the environment swapped out. The first run passed only by its timing.

## 3. Fix

The change was taken back. The corners run one after another, as before. Separate processes, each with its own environment, would avoid the race, but were not tried.
