# Prescaler: charge sharing and output dips in the TSPC flops

## 1. Observation

The first prescaler divided by 3 with mc = 0 and by 4 with mc = 1 at tt and 7.5 GHz, one less than intended. The flop outputs that stayed high through a clock edge also dipped at every rising edge of ck, q2 down to 0.31 V and q3b down to 0.33 V.

## 2. Cause

In the input stage of F2 the clock PMOS sat at the supply end of the three-high pull-up, with the q1b and rst devices below it. While ck was high the internal nodes of that stack charged to vdd. When q1b fell during the high phase, their charge flowed onto x2 through the q1b device and lifted it to 0.40 V. The evaluate stage then discharged y2 and q2 rose one cycle early. The same order was used in F1 and F3.

The dips come from the output stage. At the clock edge the output NMOS pair conducts while y is still falling from its precharged level, and with the clock device on the output side the node below it had been discharged during the low phase.

## 3. Fix

The clock PMOS of every input stage now sits next to the stage output (x1, x2, x3), so the data devices can only share charge among themselves while ck is high. The evaluate NMOS pair is 3 fin, so y falls quickly, and the output NMOS pair is 1 fin with the y device on the output side. After the change the prescaler alone, with 3 fF on pck, divides by 4 and 5 at tt, at ss_cold up to 10 GHz and at ff_hot at 8 GHz. At ss_cold and 8 GHz pck stays above 0.53 V when high and below 0.12 V when low, on a 0.665 V supply, and q2 dips to 0.47 V at the clock edge. The pck buffer filters the remaining dip, and the whole divider counts correctly at 10 GHz at ss_cold and at slow, hot and low supply.
