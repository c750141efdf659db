# RC-trim bench stopped at the first reference edge

**Seen.** After the comparator gained its trim arrays, the RC-trim bench at
tt stopped at 1.05 ns, the first reference edge, with "timestep too small"
on the mid node of the bench's reference driver. The same deck had finished
at all three corners with the earlier comparator.

**Cause.** Not traced. A standalone copy of the deck failed the same way
with a 0.1 ps first step and with 200 ohm and 2 fF ahead of the driver, and
finished with a 5 ps largest step.

**Fix.** The bench's largest step is 5 ps, as its fine step around the
strobe already was. At tt the bench then chose code 8 and left R*C1 at
-0.10 %, as before.
