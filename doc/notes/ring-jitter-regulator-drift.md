# Ring jitter bench: regulator drift in the delay spread

## 1. Observation

The first form of the bench took sigma(k) as the spread of the k-cycle delay over the start edges within each run, averaged over the seeds. The noiseless run then read 2.5 fs at k = 1 but 112 fs at k = 100, against 202 fs for the noisy runs. sigma^2(k) / (k T) of the noisy runs fell from 6.5e-18 s at k = 1 to 2.9e-18 s at k = 100, which a random walk does not do.

## 2. Cause

The ring's period still changes by 22 ppm between the two halves of the 300-cycle window, 15 ns after the start, because vreg is still settling under the ring's load. That drift is the same in every run and adds to the spread within a run. Taking the variance within one run also removes the run's own mean delay, which for a random walk takes out a growing share of the variance as k nears the run length.

## 3. Fix

sigma(k) is now the spread between the seeds at each start edge (runs lined up edge by edge, checked to a quarter period), averaged over the start edges. The drift drops out and no mean of a single run is removed. The within-run spread is still printed for the noiseless and noisy runs, as the floor. On the same waveforms c_t moved from 5.19e-18 to 5.48e-18 s.
