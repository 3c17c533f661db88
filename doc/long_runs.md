# Long runs

These runs are too long for CI. Each is a make target, and its result is recorded here with the run that made it. Every figure is from the extracted core unless a row says otherwise.

## The last slot of a 32-channel bus

`make longwait` reads the same pixel level in the first slot of one row (0.22 us after its samples) and in the last slot of the next (6.42 us after them), on the 32-column sequencer, and prints the change of D1 - D2 at the output, less twice the small change of the pixel's own levels.

On the core as drawn up to commit 9fed5e2 the last slot read 0.77 mV low at fast_hot (-0.767 mV, 259.2 and 260.9 mV at the input). The runs below found the cause. Each is a copy of a sign-off run folder with one thing changed, at fast_hot, on the extracted core, and the offset bench's dark read is compared before and after the change.

| run | what changed | D1 - D2 of the dark read | shows |
|---|---|---|---|
| offset bench, slot 0 | nothing | 44.781 mV | reference |
| clock held 6.2 us | the clock stops after the dark row's samples, before column 0's island step, for the wait of slot 31 | 44.416 mV (-0.365) | the wait alone moves the read, D1 only (D2 within 1 uV) |
| clock held, waveforms | bottoms and tops saved through the wait | | the held difference (TR - SN) - (TS - SP) falls at a steady 0.04 mV/us, while all four nodes drift up by about 1 mV |
| BSP and BRN ideal, both runs | the transfer switches replaced by switches with no leakage | -0.021 mV between the two | the transfer switches carry 94 % of the wait's effect |
| BS and BR ideal, both runs | the bottom-plate sampling switches replaced | -0.346 mV between the two | they carry 5 % |
| 32-column read with a 1 ns step limit | the long-wait deck as `make longwait` runs it, with the step limit of the other benches | -0.770 mV (-0.767 without) | the figure is not the solver's |

What sets it. While a column waits for its slot its islands are held at VCM by NRST and PRST, and its bottom plates SP and SN float. The transfer switches BSP and BRN (6u/0.13u thin oxide) sit with their gates at 0 V between a floating bottom plate and an island at VCM, and their subthreshold current at fast_hot (about 3 nS each near VCM, 38 pA at 12 mV) moves each bottom plate's charge towards VCM in proportion to how far it sits from VCM. The two bottoms do not sit at the same distance: the top plate falls by about 13 mV when SHS or SHR opens, which takes its floating bottom with it, and the 19 fF between the TS and TR lines in the drawn core lifts TS and SP by a tenth of TR's step when the reset level is sampled. In the last slot's row SP waited 3.1 mV below VCM and SN 12.4 mV below, so SN's charge drained faster, and the held difference lost 0.23 mV over the 5.6 us wait. The deviation depends on the pixel and on the row before it, so the loss is not a fixed offset.

The fix. BSP and BRN are thick-oxide devices (2u/0.45u) driven from VGH through a level shifter each. At 12 mV their leakage is 0.06 pA at fast_hot against 38 pA. Their on-resistance is 0.8 to 0.9 kOhm against 0.25 to 0.37 kOhm, which costs 3.5 uV of noise at fast_hot and 1.3 ns of D1 settling. The same pair of runs on the new core reads -0.024 mV between the held clock and slot 0.

On the new core, with the other 255 channels on the references (`make longwait` on commit 9285220), the change between the first and the last slot reads as follows. The dark pixel is the offset rows' case, and it still carries 67 mV of droop at fast_hot because a 32-column row lasts 7.5 us.

| corner, pixel | input, first and last slot | D1 - D2, first and last slot | change at the output |
|---|---|---|---|
| typ, dark | 25.72, 22.15 mV | 51.23, 43.91 mV | -0.181 mV |
| slow_cold, dark | 18.11, 11.81 mV | 36.20, 23.53 mV | -0.058 mV |
| slow_hot, dark | 51.44, 48.31 mV | 102.86, 96.54 mV | -0.077 mV |
| fast_hot, dark | 67.26, 69.04 mV | 134.87, 138.10 mV | -0.332 mV |
| fast_hot, bright | 259.24, 260.92 mV | 518.23, 521.36 mV | -0.229 mV |

The loss fell from 0.77 mV to 0.23 mV for the bright pixel at fast_hot, but the last slot still reads 0.18 mV (typ) and 0.33 mV (fast_hot) low for a dark pixel, over the 0.1 mV within which the slots should agree. The rest is not the wait and not the references: the offset bench with the clock held for the wait reads within 24 uV of slot 0 with and without the array's copy (-0.024 mV both), and the fast_hot long-wait deck without the copy reads -0.331 mV. What else differs between the two slots of the 32-column deck (the time since the channel's own previous read, 13.7 us against 7.5 us, and the level from which the floating bus starts D1) was not bisected. Until it is, the offset rows judge the first slot, and the last slot sits up to 0.33 mV further out at fast_hot.

## Loaded references

`make references` runs the offset bench with the other 255 channels of a dark row on VCM and VREF (spice/refload.spice, added by tb/array.inc), both driven through 10 Ohm onto 1 nF as the datasheet specifies. CI's benches drive the references from the same source and decoupling without the copy, which adds 55 to 75 % to a whole-channel transient. The run on commit 9285220 (no mismatch) reads as follows. Each reference is read against its median over the run.

| corner | residual D1 - D2 | same bench without the copy | VCM at BS, BR, island release | VCM apart at BS and BR | VCM peak | VREF peak |
|---|---|---|---|---|---|---|
| typ | -0.308 mV | -0.310 mV | -13, -14, -22 uV | 1.0 uV | -40 mV | -4.3 mV |
| slow_cold | -0.021 mV | | -4, -5, -19 uV | 1.0 uV | -26 mV | -2.7 mV |
| slow_hot | +0.029 mV | | -26, -31, -24 uV | 4.8 uV | -28 mV | -2.8 mV |
| fast_hot | +0.329 mV | +0.325 mV | -35, -37, -28 uV | 1.8 uV | -46 mV | -5.0 mV |

The row start, where every column's top plates follow the discharged columns back up, pulls VCM down by up to 46 mV, and the line has recovered to within 37 uV by the BS instant, 1.8 uV apart between the BS and BR instants. The array moves the residual by 2 to 4 uV. The figures without the copy are single `signoff sim` runs of the CI offset bench on the same commit.

## Mismatch over seeds

`make mismatch` runs the offset bench over 200 fixed seeds at typ and at fast_hot. On commit 9285220 it was run at typ only, over 150 seeds (`signoff sim signoff/channel.toml offset --corner typ --samples 150 -j 7`, 2026-12-24), because the 200 seeds at two corners (about 19 core-hours) did not fit beside the other records. The seeds draw other values than on earlier commits, because the rig's decoupling capacitors take draws of their own.

| figure | 150 seeds at typ, 9285220 | 200 seeds at typ, 3d644e5 (earlier core) |
|---|---|---|
| signed D1 - D2 residual, mean | -0.194 mV | -0.37 mV |
| standard deviation | 0.342 mV | 0.51 mV |
| range | -1.003 mV (seed 130) to +0.686 mV (seed 87) | -1.57 mV to +1.31 mV |
| seeds past 1.5 mV | none | 1 (seed 86) |
| worst of seeds 1 to 20 | 0.814 mV | 1.15 mV (seed 2) |
| mean plus four deviations | 1.56 mV | 2.41 mV |
| without mismatch | -0.310 mV | -0.56 mV |

Every seed holds the specification's 1.5 mV, but the deviation is over its 0.3 mV budget, so the mean plus four deviations lies just outside 1.5 mV. The spread was traced in scratch decompositions by device group (doc/failures.md, doc/design_review.rst). Seed 86 of the earlier record lay 2.35 deviations from that run's mean, not 3.8, and on 9fed5e2 it read -1.32 mV, of which -0.90 mV was the transfer switches' turn-on charge from their length mismatch. On the thick-oxide 2u/0.45u switches that term is about 0.30 mV of deviation (the kit draws 3 nm of length and 7.4 mV of threshold spread for them) beside about 0.22 mV of amplifier offset that D1 - D2 leaves, about 0.37 mV expected, and the 150 seeds read 0.34 mV. A 1u/0.45u switch would bring the expected deviation to about 0.28 mV at twice the on-resistance, and is the next step. The 200 seeds at fast_hot were not run.
