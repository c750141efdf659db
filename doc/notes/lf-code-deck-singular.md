# Loop filter: one resistance deck a trim code at ss_cold

## 1. Observation

The pump bench measures the filter resistance at all 16 trim codes to find the code that trims R*C1. With one small DC deck for each code in place of one deck holding all 16 filters, the bench stopped at ss_cold on the deck of code 5 with "singular matrix: check nodes xlf5m.cal_n and vcal#branch". Plain Newton iteration had failed there, and gmin stepping completed with the warning, which the run check counts as a failed run. Codes 0 to 4 converged by plain Newton iteration, code 4 after 7.2 CPU seconds. At tt all 16 decks converged by plain Newton iteration in 2.2 CPU seconds together, against 70 s for the deck of 16 filters, and gave the same resistances within 2e-9.

## 2. Cause

Not traced. The node named is the calibration inverter's output inside the filter, which the node set holds for the logic but whose driver sits in deep weak inversion at -40 C (the filter note on the decoder's operating point). The deck of 16 filters converges by plain Newton iteration at every corner.

## 3. Fix

The bench runs one deck a code and, when any of them fails, the deck of 16 filters for all codes, as before. A failure of that deck fails the bench. At ss_cold the bench therefore pays the first five small decks on top of the deck of 16.
