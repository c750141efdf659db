# Swallow counters: restart on a chosen oscillator edge

## 1. Observation

Two first choices for the restart did not hold the restart to one oscillator period. Both were found with a cycle model of the prescaler and counters before any transistor run.

A counter reset on pck edges never resets, because rst also holds the prescaler and pck then stops. A counter reset to a fixed state does restart, but its first feedback edge moved with N, by one edge for the best fixed state and by up to 20 edges for others, because the load value 7 - P was not in the register at the release.

## 2. Cause

The counter must start each period from the value that it loads at the terminal count, and that value depends on p[2:0]. The modulus of the first prescaler cycle also depends on mc, so mc must be right while rst is held.

## 3. Fix

While rst is held the prescaler sits in state q1 = 1, q2 = q3 = 0, with pck low. With pck low the counter flops (falling edge) have their masters closed, and the master gate of each bit loads not p, which is the count start 7 - P. The slaves are open, so c and mc are valid during the hold. The feedback flop is held at fb = 1, which is the value it samples at the first pck edge. In the cycle model the first fb edge is then launched by oscillator edge N + 1 after the release for every P from 4 to 7 and every S up to P, and the transistor testbench shows the same count at N = 16 to 24.

Note that fb rises when rst is asserted if it was low. fb needs P of at least 4, because it is the inverted MSB of the counter.
