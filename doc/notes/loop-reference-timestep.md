# Loop run stopped on the reference node

**Seen.** The closed-loop deck stopped with "Timestep too small" and "trouble
with node ref" at ff_hot after 89 ns, and in open-loop runs at ff_hot after
2 to 12 ns, at a 5 ps maximum step. The reference was an ideal 10 ps pulse
through 50 ohm. An inverter pair after the source moved the trouble to its
inner node (`refb`), and a 200 ohm, 10 fF filter before the pair moved it to
the filter node. gear integration and `xmu=0.49` failed too.

**Cause.** With the frequency-compare path removed from the deck, the same
run at 5 ps finished, so the path's input stage on `ref` is where Newton
iteration fails. The node named is the one with the largest error, not the
faulty device. The cause inside the path is not isolated yet.

**Fix.** The reference is fed through 200 ohm and 10 fF and an inverter pair,
which is also the realistic drive, and the maximum step is 4 ps, which ran the
whole open-loop window at ff_hot. This costs about a quarter more CPU time.

**Seen again.** With the reference buffered and a 4 ps step, the closed-loop
run stopped at every corner about 10 ns after the PFD release, with the
trouble on the branch current of the ideal sources that hold `int_rst` and
`cmp_clk`. A larger `abstol` did not help.

**Fix.** Every control level and reset of the bench now reaches its gates
through 1 kohm. The same 40 ns window then ran to its end.
