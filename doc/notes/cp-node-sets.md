# Charge pump: node sets and node shunt in benches

## 1. Observation

Bench decks that gave node sets to the pump's steering drive (gu, gub, gd, gdb) and its trim logic stopped on the first Newton step with "singular matrix: check nodes n.xcp.ngb3#t and vddc#branch" at tt and "xboth0.gub" at the slow, hot, 0.665 V crossing. The solution was then found through gmin stepping, but the run check counts the warning as a failed run. Separately, the unpark deck (reference, PFD, pump and filter) found no operating point at ss_cold with `rshunt=1e12`: gmin and source stepping failed with NaN on every node and "trouble with node drb" at the reference driver.

## 2. Cause

A node set on a gate output pulls it to a rail before its inputs are solved, and a device's thermal node then has no defined solution on that step. The shunt interacts with gmin stepping in the same way as in the filter's decoder (the filter note on the decoder's operating point).

## 3. Fix

The pump bench sets no node inside the pump, and only the preset DAC decks keep the shunt, which the DAC's bias at ss_cold still needs (without it the DAC transfer deck stopped with "singular matrix" at ss_cold). The unpark deck without the shunt reaches its operating point at ss_cold in 24 s through gmin stepping.
