# ota1_psrr start-up length

The row's bench fits the tone over 60 cycles that follow the start-up from the supply ramp. The start-up was 40 cycles. The worst sample of each corner in the CI run of commit 042edd7 (tt sample 5, ss_cold sample 3, ff_hot sample 4) was run again outside signoff, with the bench's deck and the header of its sample, and the same 60-cycle fit was taken from each record at earlier starts. A fit that starts earlier reads what a shorter record would read, since the record before the fit's end is the same.

| start, cycles | 16 | 20 | 24 | 28 | 32 | 36 | 40 |
|---|---|---|---|---|---|---|---|
| tt sample 5, dB | 55.99 | 55.82 | 55.76 | 55.77 | 55.77 | 55.71 | 55.68 |
| ss_cold sample 3, dB | 48.25 | 48.61 | 49.07 | 49.65 | 50.30 | 50.66 | 50.79 |
| ff_hot sample 4, dB | 53.71 | 53.70 | 53.65 | 53.61 | 53.57 | 53.55 | 53.54 |

At ss_cold the slow common-mode and bias settling still moves the figure at 32 cycles (0.49 dB), while 36 cycles move it by 0.13 dB, within the 0.3 dB allowed for this change. The start-up is therefore 36 cycles and the record 96 clocks, which saves 4% of the bench's CPU. The runs took 3.1 to 3.7 minutes of CPU each on one core. The ss_cold column is still rising at 40 cycles, so a shorter start-up reads that corner lower, not higher.
