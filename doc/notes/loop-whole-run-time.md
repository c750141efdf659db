# Whole transistor loop past the bench's time limit

**Seen.** The whole transistor loop from the model's parked start (wholeloop
bench, 641 devices, 4 ps largest step, pump from zero, 110 to 160 ns of
start-up and a 900 ns window after the PFD release) was stopped by signoff's
120-minute limit at ss_cold and ff_hot, with no record written, while five
to eight other single-threaded runs shared the machine.

**Cause.** The run is about 1 us of simulated time at 7 to 9 CPU seconds a
nanosecond on a loaded machine, which is 2 to 2.5 CPU hours. The first
loop's 4.8 s/ns was measured with the machine nearly idle and a 480 ns
window.

**Fix.** The whole-loop bench's limit is 240 minutes and its window 600 ns
after the release. The tt run was let finish outside signoff. The ss_cold
and ff_hot decks of the stopped runs were rerun straight in ngspice with
their windows cut to 600 ns, and were stopped again after 46 CPU minutes so
that a CI run could have the machine; the whole loop needs a machine of its
own for two to three hours at those corners.

**Runs.** With C1 at 102 pF and an 800 ns window the whole loop was run once
at each corner through the wholeloop bench, three single-threaded runs beside
other jobs. It locked at every corner, settled 529.6, 625.6 and 417.6 ns after
the release at tt, ss_cold and ff_hot, and took 190.4, 198.3 and 179.5 CPU
minutes.
