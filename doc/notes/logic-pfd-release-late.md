# Logic: PFD released a period late

## 1. Observation

In the first closed-loop cases of the logic testbench the PFD and the pump were released 4.8 ns after the divider restart instead of 1.6 ns. The first feedback edge after the restart then arrived before the PFD was released, so the first aligned pair was lost.

## 2. Cause

The band search flagged the end of its closing step in a register, so the sequencer saw it one edge after the restart edge and set the loop-closed state one period late. The falling-edge flops of `pfd_rst`, `park` and `cal_en` followed it.

## 3. Fix

The closing flag is now the closing step's done signal decoded in the band search's closing state, without a register, so the sequencer enters the closed state on the restart edge itself. The testbench checks on every closing that `pfd_rst` falls 1.6 ns after `div_rst`, with `park` low, and before the first feedback edge.
