# Monitor: the analog core cannot run it

## 1. Observation

In the logic bench of the clean-clone CI run of e1f941c, `monitor_quiet_slow` and `monitor_quiet_fast` fail at tt, ss_cold and ff_hot, so a locked loop raises the alarm. The monitor's detect cases pass there only because the plant drives `coincide` from its phase error, which no block of the core does.

## 2. Cause

Two pins of the logic have no counterpart in the core. No block of `pll_core` or `freq_compare` drives `coincide`, and the loop bench ties it low, so the monitor scheduler waits for a coincidence that never comes and makes no comparison. The core has no `thr_neg` input and the replica pump's legs only raise `vr`, so a comparison that the logic makes at -theta is made at +theta. A locked loop reads slow there, and two such flags raise the alarm.

## 3. Fix

None drawn yet. The core needs a coincidence output from the main PFD (its last up or dn pulse under 100 ps) and a -theta threshold, such as a leg on the pump in the main role (pending monitor, threshold_sign).
