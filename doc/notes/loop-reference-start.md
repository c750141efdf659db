# Whole loop stopped at its start on the reference input again

**Seen.** The whole transistor loop from a parked start (wholeloop bench,
tt, band 2, rc 8, fine 29) stopped 4.1 ps into the run with "timestep too
small" on `refin`, with the 0.05 ps first step that had cured the same stop
in the first loop bench. The ss_cold and ff_hot runs of the same deck went
past their start.

**Cause.** Every node of the bench's reference buffer started at zero. In
the first steps the buffer's output rises to the supply and couples back
through the gate capacitance onto `refin`, which only its 200 ohm source and
10 fF hold. The stop depends on which other nodes resolve in the same steps,
so it comes and goes with the deck.

**Fix.** The loop decks start the reference buffer in the state of its low
input (`refin` and `ref` at zero, `refb` at the supply). These are bench
nodes, not nodes of the IP.

The buffer's start state alone did not clear it: the same deck stopped at
the same 4.1 ps. A 0.02 ps first step, or a 2 ps largest step, ran past it
(60 ps runs of the failing deck); the loop decks take the 0.02 ps first step,
which costs nothing after the start.
