# Monitor readings of the plant paired the wrong edges

**Seen.** The logic bench failed the monitor cases `monitor_drift_slow` and
`monitor_quiet_fast` at every corner: a slow drift read fast.

**Cause.** In the monitor the logic releases the detector on the falling
reference edge, so a feedback edge that lags the restart pairs with the
right reference edge. The plant released the detector at the start of the
period, as in calibration, and paired the lagging edge with the next
reference edge.

**Fix.** The plant releases the detector half a period after the period's
start in the monitor mode, as the logic does. The logic bench then passed
every case (0 failures of 60).
