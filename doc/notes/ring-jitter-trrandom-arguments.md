# Ring jitter bench: trrandom arguments and seeding

## 1. Observation

A first source written as `trrandom(2 2p 0 0 1)` gave a constant 1 V with no spread. Three sources written as `trrandom(2 2p 0 1 0)` in a deck that included the sign-off header gave the same waveform with `set rndseed=11` and with `set rndseed=12`.

The table below gives the checks, each a 2 ns run of three such sources into 1 kohm with a 0.5 ps step (scratch decks in the bench's run folder, not committed).

| Deck | Seeding | Result |
|---|---|---|
| `trrandom(2 2p 0 0 1)` | any | mean 1.0, sigma 0 |
| `trrandom(2 2p 0 1 0)`, sign-off header | `set rndseed` 11 and 12 | both waveforms identical |
| same, without the header | `set rndseed` 11 and 12 | waveforms differ |
| same, `.option seed` 11 or 12 after the header | option | identical, with a warning of two `seed` options |
| same, sign-off header | `setseed` 11, 11 again, 12 | 11 repeats exactly, 12 differs |

With `setseed` the two sources of one run were uncorrelated (coefficient -0.013 over 7009 points), and each held its value for ts, with a breakpoint at every ts.

## 2. Cause

For the Gaussian type the parameters are the standard deviation and then the mean, so `0 1` is a unit Gaussian and `1 0` holds a constant. The sign-off header carries `.option seed=1`, which seeds the generator when the circuit is read and takes precedence over `rndseed` set later in the control block.

## 3. Fix

The bench writes `trrandom(2 ts 0 1 0)` and seeds each run with `setseed N` in its control block before `tran`. The seed run's decks show this in their control blocks.
