# Charge pump: node sets in benches

## 1. Observation

Bench decks that gave node sets to the pump's steering drive (gu, gub, gd, gdb) and its trim logic stopped on the first Newton step with "singular matrix: check nodes n.xcp.ngb3#t and vddc#branch" at tt and "xboth0.gub" at the slow, hot, 0.665 V crossing. The solution was then found through gmin stepping, but the run check counts the warning as a failed run.

## 2. Cause

A node set on a gate output pulls it to a rail before its inputs are solved, and a device's thermal node then has no defined solution on that step.

## 3. Fix

The pump bench sets no node inside the pump. The same decks then reach their operating point without the warning at every corner tried. The filter keeps its node sets, which its large switch gates need.
