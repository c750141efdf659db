# Logic testbench: feedback edges near the reference edge

## 1. Observation

With the model's plant, the lock detector's count difference stepped by one as the settled phase error crossed zero, at about -0.1 ps, which restarted the lock windows.

## 2. Cause

The plant gives the delay to the next feedback edge at each reference edge and predicts an edge not yet launched at the present frequency. An edge predicted just past the next reference edge fired inside the plant's next step and was never reported, and the harness dropped it.

## 3. Fix

The harness compares every reported edge with the last edge it drove. An edge within half a divided period of it is taken as reported twice, and a gap of more than one divided period is filled at once. This is testbench code; the logic was not changed.
