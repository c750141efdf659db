# Behavioural loop pulled in a whole reference period at start

**Seen.** The first behavioural loop (`benches/behavioural/loop_behavioural.sp`)
started from a 50 ps phase error but the phase error rose to 240 ps in the
first cycles before it settled, and the settling took 480 ns instead of about
350 ns.

**Cause.** The divided clock started at phase 0, so its first rising edge came
at t = 0, before any reference edge. The PFD took it as a late feedback edge
and held DN for almost a whole reference period. This is the same hazard as a
PFD without reset at the closing restart: a stale state from the restart is
read as a phase error.

**Fix.** The divided clock starts half a cycle from its edge, and the first
reference edge is placed 50 ps ahead of the first feedback edge. In the
transistor loop the PFD reset is held through the divider restart and released
half a reference period before the first aligned pair.
