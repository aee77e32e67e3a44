# Supply rejection from a third of the tone's period

ota1_psrr resets Ci1 in every phase 1, so each end-of-phase-2 sample of x1 carries one cycle's error and no memory beyond the bias and CMFB settling. The bench that the row judges therefore fits the 150 kHz tone over 60 cycles (0.35 of its period) after 36 cycles of start-up (psrr-start-up.md), 96 clocks in all, where the whole-period record takes 187. The short fit takes the tone and an offset only (tonefit.partial_tone_amplitude). The whole-period deck is kept as benches/ota1_psrr_full.sp and runs through `make psrr-full`, whose post script prints both fits of the same run.

## Start of the short record

A first short record started at cycle 16, right after the start-up of the whole-period bench. On the worst tt sample it read 62.05 dB where the whole period read 60.59 dB, because the bias network was still settling by a few microvolts a cycle. Starting at cycle 40 reads 60.70 dB on that sample. The start was chosen on this tt run only, from the same eight records (schematic of commit dfd66ad, before the OTA1 changes).

## Check at the three corners

| corner | run | worst sample | whole period | short record |
|---|---|---|---|---|
| tt | `make psrr-full` at tt, schematic of commit dfd66ad | 8 | 60.59 dB | 60.70 dB |
| ss_cold | `make psrr-full` at ss_cold, schematic of commit 2da84b3 | 3 | 51.21 dB | 50.28 dB |
| ff_hot | `make psrr-full` at ff_hot, schematic of commit 2da84b3 | 4 | 53.75 dB | 53.71 dB |

The worst samples agree within 1 dB at every corner. Samples with a small tone (x1 tone below about 20 uV, PSRR above about 65 dB) differ by up to 13 dB, because microvolts of settling and solver error then weigh against the tone over a part of its period, but such samples never set the row. At ss_cold sample 8 the whole-period run stopped with "timestep too small" at 4.25 us, after the short record's end, so that sample has no whole-period figure. The tt check was not repeated on the final OTA1.

The ss_cold and ff_hot figures are below the 55 dB of the row, which is listed in signoff/pending.

## INT2 as a load

Since commit 48f2ac8 both decks load INT1 with INT2's sampling network (Cs2, Cf1 and their switches, generated from spice/int2.spice by tools/int2_load.py) with the summing nodes at VCM, in place of INT2 with OTA2, which carries no part of x1. A 1.2 us run at tt took 51.2 s against 58.2 s with INT2. The checks above were made with INT2 in the deck. Removing OTA2's devices redraws every mismatch sample, so the worst samples of the new deck are not the ones named above.
