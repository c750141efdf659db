# Logic: a closed loop that never locks raises no alarm

## 1. Observation

With the plant's divided period held 3 % long from the release, the loop stayed closed and unlocked with no alarm and no recalibration, and STATUS read only `cal_done` (logic bench, tt plant).

## 2. Cause

The sequencer leaves its run state on an NDIV write, a lost reference or a loss of lock, and the lock detector raised a loss only from the locked state. A loop that never locks never raises it.

## 3. Fix

The lock detector counts reference cycles from each release. When the loop is still unlocked after eight windows of 64 cycles (512 cycles, 1638.4 ns), it raises the same pulse as a loss of lock, which sets the alarm and, with `auto_cal`, starts a recalibration. The count runs once per release, so a loop left unlocked after a loss without `auto_cal` raises no second alarm. In the logic bench every locking case locks 258 cycles (825.6 ns) after the release at the three plant corners, and the settling runs of the logic's own sequence at the three plant tables give the same records with and without the timeout. The disturbed case now raises the alarm 513 cycles after the release at the three plant corners, recalibrates and locks once the error is removed.
