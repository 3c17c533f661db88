# Long runs

These runs are too long for CI. Each is a make target, and its result is recorded here with the run that made it.

## Long wait

`make longwait` reads the last channel of a 32-channel bus after the full wait, at fast_hot, where leakage is largest. The same pixel level is read by the first slot (0.22 us after the samples) and by the last slot (6.42 us after them). The difference of the two D1 - D2 values is referred to the input at the nominal gain of 2, after the small difference of the pixel's own levels is taken out.

| figure | value |
|---|---|
| D1 - D2, first slot | 518.94 mV |
| D1 - D2, last slot | 522.60 mV |
| input, first and last read | 259.18 mV, 260.91 mV |
| change referred to the input | 0.21 mV (0.040 %) |

Run: `make longwait` on 2026-12-23, schematic netlists, redesigned amplifier. The samples wait as bottom-plate charge and the islands float for at most one slot, so the wait costs 0.04 % of the read.

## Mismatch over 200 seeds

`make mismatch` runs the offset bench over 200 fixed seeds at typ. It was not run to the end. Each sample simulates 4.55 us of the whole channel in about 2 minutes, so 200 samples take about an hour on 8 cores. The 20 seeds of the sign-off run of 2026-12-23 gave 1.12 mV at worst against the 1.5 mV row.
