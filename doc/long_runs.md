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

On that core, with the other 255 channels on the references, `make longwait` read the change between the first and the last slot as follows. The run was made on the circuit that commit ef481eb holds, from a commit that was lost with the machine that ran it; the fast_hot dark row was run again on ef481eb (`signoff sim signoff/long/longwait.toml longwait --corner fast_hot --at units=0`) and read the same figures (-0.332 mV). The dark pixel is the offset rows' case, and it still carries 67 mV of droop at fast_hot because a 32-column row lasts 7.5 us.

| corner, pixel | input, first and last slot | D1 - D2, first and last slot | change at the output |
|---|---|---|---|
| typ, dark | 25.72, 22.15 mV | 51.23, 43.91 mV | -0.181 mV |
| slow_cold, dark | 18.11, 11.81 mV | 36.20, 23.53 mV | -0.058 mV |
| slow_hot, dark | 51.44, 48.31 mV | 102.86, 96.54 mV | -0.077 mV |
| fast_hot, dark | 67.26, 69.04 mV | 134.87, 138.10 mV | -0.332 mV |
| fast_hot, bright | 259.24, 260.92 mV | 518.23, 521.36 mV | -0.229 mV |

The loss fell from 0.77 mV to 0.23 mV for the bright pixel at fast_hot, but the last slot still read 0.18 mV (typ) and 0.33 mV (fast_hot) low for a dark pixel. The offset bench with the clock held for the wait read within 24 uV of slot 0 with and without the array's copy, and the fast_hot long-wait deck without the copy read -0.331 mV, so the rest was neither the wait nor the references.

### The rest: the row before, not the slot

The runs below found it. The first is the long-wait deck at fast_hot without the array's copy, with the tops, bottoms and islands saved (commit ef481eb). The others are copies of the fast_hot offset bench of commit c806e0c with one thing changed each, and with three reads: the first row only resets the pixel (a read of about 556 mV that is not judged), then two dark reads. Each figure is D1 - D2 less 1.9955 times the input, the same gain for both reads.

| run | what changed | dark read after the first row's large read | dark read after a dark read | shows |
|---|---|---|---|---|
| long-wait deck, waveforms | nothing (ef481eb) | slot 0: tops before the row at 1261 mV | slot 31: tops before the row at 1490 mV | over the 6.2 us wait TS, TR, SP and SN drift together by 80 to 95 uV, and SP - SN by -15 uV: the held charge does not move; before their samples the tops stand where the previous read's crossbar left them |
| two dark reads | the bright row taken out | +0.554 mV | +0.198 mV | -0.356 mV between two reads of the same dark level in the same slot, as between the long-wait deck's slots (-0.331 mV) |
| TS to TR wiring taken out | the 19.3 fF between the TS and TR lines removed from the extraction | +0.631 mV | +0.167 mV | -0.464 mV: not this coupling, which takes some of it back |
| TR to SP wiring taken out | the 0.49 fF between the TR and SP lines removed from the extraction | +0.064 mV | +0.155 mV | +0.091 mV: this coupling carries it |
| SHR with SHS | the sequencer of f7d8b85: SHR also closes through the signal phase | +0.240 mV | +0.249 mV | +0.009 mV: the fix |

What sets it. The last slot's read follows a dark read in the long-wait deck, and the first slot's follows the first row's large read, so the two slots differed in the row before them, not in their position. TR floats through the signal phase at the level where the previous read's crossbar left it (1261 mV after a large read, 1490 to 1520 mV after a dark one). When BS opens, the 0.49 fF between the TR and SP lines in the drawn core is held in SP's charge with TR's level on its far side, and TR moves to the reset level before the transfer, so the previous read's level enters D1: about 1.4 uV per mV of the previous crossbar level at fast_hot, 0.1 fC over 260 mV. A bright row before a dark one moves the dark read by up to about 0.4 mV, and the direction depends on the pixels, so no fixed correction covers it.

The fix. SHR now closes with SHS at the start of the signal phase and opens with it, so that TR follows the column through the signal phase and stands at this row's signal level when BS opens; then it closes again after the RESET pulse as before. What the 0.49 fF carries is then a fixed share of this pixel's own signal, a part of the gain. The sequencer bench checks the new window, and a planted fault (tests/faults/shr_floats_in_signal.patch) takes it out again. The two dark reads then agree within 9 uV.

### Every slot alike

`make longwait` on commit f7d8b85 (the 1u/0.45u transfer switches and the sequencer with SHR through the signal phase), with the other 255 channels on the references, reads the first and the last slot as follows.

| corner, pixel | input, first and last slot | D1 - D2, first and last slot | change at the output |
|---|---|---|---|
| typ, dark | 25.80, 22.20 mV | 51.22, 44.02 mV | +0.001 mV |
| slow_cold, dark | 18.17, 11.92 mV | 36.24, 23.74 mV | +0.007 mV |
| slow_hot, dark | 51.62, 48.57 mV | 103.15, 97.01 mV | -0.029 mV |
| fast_hot, dark | 67.18, 68.86 mV | 134.34, 137.65 mV | -0.039 mV |
| fast_hot, bright | 259.20, 260.77 mV | 518.01, 521.04 mV | -0.093 mV |

The first and the last slot agree within 0.1 mV at every corner, for the dark pixel that the offset rows read and for a bright one, so the offset rows, which read the first slot of a two-column bus, hold for every slot of the bus. The largest change, -0.093 mV for the bright pixel at fast_hot, is close to that bound and was not traced further; the wait itself moved a dark read by -0.024 mV in the held-clock run above.

## Loaded references

`make references` runs the offset bench with the other 255 channels of a dark row on VCM and VREF (spice/refload.spice, added by tb/array.inc), both driven through 10 Ohm onto 1 nF as the datasheet specifies. CI's benches drive the references from the same source and decoupling without the copy, which adds 55 to 75 % to a whole-channel transient. The run on commit f7d8b85 (no mismatch) reads as follows. Each reference is read against its median over the run.

| corner | residual D1 - D2 | same bench without the copy | VCM at BS, BR, island release | VCM apart at BS and BR | VCM peak | VREF peak |
|---|---|---|---|---|---|---|
| typ | -0.377 mV | -0.389 mV | -11, -14, -23 uV | 5.7 uV | -65 mV | -7.1 mV |
| slow_cold | -0.097 mV | | +9, -5, -18 uV | 13.8 uV | -42 mV | -4.4 mV |
| slow_hot | +0.072 mV | | -11, -30, -24 uV | 25.5 uV | -45 mV | -4.7 mV |
| fast_hot | +0.154 mV | +0.182 mV | -53, -37, -28 uV | 16.4 uV | -77 mV | -8.4 mV |

The row start, where every column's top plates follow the discharged columns back up, pulls VCM down by up to 77 mV at fast_hot. Since SHR closes with SHS, both top plates of every column make that trip, and the peak is larger than the 46 mV of the circuit before (commit ef481eb's circuit, where only TS did). The line has recovered to within 53 uV by the BS instant, and stands within 26 uV at the BS and BR instants (slow_hot), which D1 reads as about 0.05 mV at the output. The array moves the residual by +12 uV at typ and -28 uV at fast_hot. The figures without the copy are single `signoff sim` runs of the CI offset bench on the same commit.

## Mismatch over seeds

`make mismatch` runs the offset bench over 200 fixed seeds at typ and at fast_hot. On commit f7d8b85 it was run as two commands, one a corner, with the same seeds (`signoff sim signoff/channel.toml offset --corner typ --samples 200 -j 4` and the same with `--corner fast_hot`, side by side on 8 cores, 2026-12-24); a sample's seed is its number, so the runs are those that `make mismatch` makes.

| figure | 200 seeds at typ | 200 seeds at fast_hot | 150 seeds at typ, 2u/0.45u transfer switches (lost commit) | 200 seeds at typ, 3d644e5 (earlier core) |
|---|---|---|---|---|
| signed D1 - D2 residual, mean | -0.282 mV | +0.263 mV | -0.194 mV | -0.37 mV |
| standard deviation | 0.248 mV | 0.277 mV | 0.342 mV | 0.51 mV |
| range | -0.948 mV (seed 122) to +0.520 mV (seed 22) | -0.377 mV (seed 47) to +1.405 mV (seed 22) | -1.003 to +0.686 mV | -1.57 to +1.31 mV |
| seeds past 1.5 mV | none | none | none | 1 (seed 86) |
| worst of seeds 1 to 20 | 0.628 mV (seed 1) | 0.603 mV (seed 16) | 0.814 mV | 1.15 mV (seed 2) |
| mean plus four deviations | 1.276 mV | 1.371 mV | 1.56 mV | 2.41 mV |
| without mismatch | -0.389 mV | +0.182 mV | -0.310 mV | -0.56 mV |

The 150-seed record was made on the circuit that commit ef481eb holds, from a commit lost with the machine that ran it; its seeds drew other values, because the transfer switches changed size since.

What sets the spread. A least-squares fit of each seed's residual on its own raw offset (D2 - VREF, the amplifier's offset times the noise gain) and its gain splits it into three parts. At typ 1.7 % of the raw offset stays in D1 - D2 (0.108 mV of deviation), the gain, which follows the CS, CR and CF units, carries 0.232 mV per 0.01 of gain (0.053 mV), and 0.202 mV is left, which was not split further. At fast_hot the parts are -0.0 % of the raw offset (0.003 mV), 0.531 mV per 0.01 of gain (0.126 mV) and 0.248 mV. The residual follows the gain with a correlation of 0.47 (typ) and 0.45 (fast_hot), as a CS to CR difference would if it turned the common-mode step of the tied tops at the transfer into a difference of charge on the islands; that mechanism was not tested. Seed 22 reads +0.520 mV at typ and +1.405 mV at fast_hot, and seed 23 -0.477 and +0.711 mV, where the seeds move by +0.50 mV on average between the two corners; the device group behind that corner dependence was not found (a decomposition with the draws of one group scaled to nothing did not take effect in the copy of the kit's models and was not repeated).
