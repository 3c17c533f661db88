# Long runs

These runs are too long for CI. Each is a make target, and its result is recorded here with the run that made it.

## Long wait

`make longwait` reads the last channel of a 32-channel bus after the full wait, at fast_hot, where leakage is largest. The same pixel level is read by the first slot (0.22 us after the samples) and by the last slot (6.42 us after them). The change is the difference of the two D1 - D2 values at the output, less twice the small difference of the pixel's own levels.

| figure | schematic | extracted core |
|---|---|---|
| D1 - D2, first slot | 518.94 mV | 522.88 mV |
| D1 - D2, last slot | 522.60 mV | 525.13 mV |
| input, first and last read | 259.18 mV, 260.91 mV | 259.18 mV, 260.91 mV |
| change at the output | +0.20 mV (0.04 %) | -1.21 mV (-0.23 %) |

Runs: `make longwait` on 2026-12-23, first with the schematic netlists of the redesigned amplifier, then on commit 4e5e970 with the channel simulating the drawn core's extraction. An earlier version of this table called the first run's change input-referred; measure.reads prints it at the output.

On the extracted core the last slot reads 1.2 mV low at the output. The same bench with a dark pixel (`signoff sim signoff/long/longwait.toml longwait --corner fast_hot --at units=0`, same commit) gave -1.18 mV for 67 mV at the input, so the loss does not scale with the signal and acts as an offset of the bus's last columns. The column-0 offset at fast_hot is -0.08 mV without mismatch (sign-off run of 2251a49), which puts the last column near -1.3 mV, inside 1.5 mV but with little room for mismatch. A copy of the dark run that saved the bottom plates and islands showed that the held charge barely moves over the wait: SP - SN stays at 0.30 mV (0.29 mV at the end), and SP, SN, TS and TR drift up together by 1.3 mV to 1.6 mV. The bus starts from the same 23 mV in both slots and settles by 40 ns in both. What sets the 1.2 mV was not found. It is listed as an open finding in the design review, and the offset row is judged only in the first slot.

## Mismatch over 200 seeds

`make mismatch JOBS=8` runs the offset bench over 200 fixed seeds at typ, on the extracted core with the island balance at 2.4 um (commit 3d644e5, 2026-12-23). Each sample simulates 4.55 us of the whole channel.

| figure | value |
|---|---|
| samples | 200 of 200 |
| signed D1 - D2 residual, mean | -0.37 mV |
| standard deviation | 0.51 mV |
| range | -1.57 mV to +1.31 mV |
| worst magnitude | 1.57 mV (seed 86) |
| seeds past 1.5 mV | 1 (seed 86) |
| worst of seeds 1 to 20 | 1.15 mV (seed 2), as in the 20-seed row of the sign-off run |

The offset row judges 20 seeds and is met. Over 200 seeds one lies past 1.5 mV. The spread comes from mismatch: 0.51 mV standard deviation around a systematic -0.37 mV mean. The systematic part without mismatch is -0.56 mV at typ. It is the island charge that differs between the D1 read and the D2 reset (doc/design_review.rst), and the island balance moves it. With mean and spread as they are, about 1 channel in 200 misses 1.5 mV.

The long-wait read above ran on the schematic netlists before the core was drawn into the channel, and it was not run again on the extracted core.
