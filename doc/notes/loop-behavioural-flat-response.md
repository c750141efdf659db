# Behavioural loop did not respond to phase error

**Seen.** The first behavioural loop held its 45 ps phase error for the whole
600 ns run, and vctrl did not move.

**Cause.** The D input of both XSPICE flip-flops was tied to a `d_pulldown`
source, so the flops clocked in 0 and neither UP nor DN ever rose.

**Fix.** The D inputs are tied to a `d_pullup` source.
