# RC-trim testbench: start-up under uic

## 1. Observation

The testbench starts every node at zero, with the reference and the logic's flops running, and releases int_rst only after the current reference has settled (12 ns at ss_cold). Five kinds of stop were seen. With the supply up at t = 0, one run at ss_cold stopped at 11 ps with "timestep too small" on the reference net. With a 20 ps maximum step, runs at tt and ss_cold stopped on the reference driver at a reference edge. Before every inner node of the flop had a capacitor, a run at tt stopped on the same driver at the first falling reference edge. With 15 ps reference edges and a 10 ps step, the run at tt with passives 0.8 stopped on the driver at the first rising reference edge. A true single-phase flop pulsed cmp_clk to 0.5 V at its first clock edge at ss_cold, which would clock the comparator.

## 2. Cause

Not isolated for the stops, which come as Newton failures on the kit's BSIM-CMG devices after a large step, as in the detector testbench. The pulse is the known race of the single-phase flop, whose output stage evaluates before its precharged node has fallen.

## 3. Fix

The supply ramps up in 0.5 ns, the reference and the flop inputs have 30 ps edges, the maximum step is 10 ps, every inner node of the flop carries cw, and the flop is a master-slave pair of transmission gates. The deck that had stopped at the first rising edge ran through with 30 ps edges, and also with a 5 ps step, which takes twice the CPU time; a 200 ohm resistor before the driver did not help. Edges are counted from the release of int_rst, so a flop that starts from nothing cannot be taken for a strobe. At tt and code 8, the ramp at the strobe moved by 0.13 mV between a 5 ps and a 10 ps maximum step. The deck puts a breakpoint every 5 ps from just before the strobe to the end, as the detector testbench does.
