# Settling run: largest time step held at 4 ps

## 1. Observation

With the ring and dividers behavioural, the settling run was tried at larger maximum steps to cut its CPU time. At 6, 8, 12 and 20 ps it stopped with "Timestep too small" and "trouble with node refin", some runs in the first nanosecond while every node was still starting, others at a reference edge. A smooth tanh-shaped reference source, 1 kohm and 20 fF on the input node, gear integration, and removing the idle frequency-compare path each failed the same way.

## 2. Cause

The reference buffer alone (source, 1 kohm or 200 ohm, 10 or 20 fF, then the two inverters) fails at a 20 ps maximum step at its sixth reference edge. The same buffer with its first gate driven straight from the source runs 20 ns at 20 ps. A gate of the kit's FinFET model fed through a resistor does not converge once a step spans its edge, and the node named is that gate. Inside the full deck the failure also appears with the source fed directly, so other gates fed through the 1 kohm control resistors are suspected. The cause inside the model was not isolated.

## 3. Fix

The settling run keeps a 4 ps maximum step, like the whole loop, which runs at every corner. The behavioural ring therefore saves its device count (223 of the 547 devices) and not time steps. The output buffer stays in the settling run as a transistor block, so the 7.5 GHz clock edges also bound the step.
