# Error and noise model

The model (model/) predicts the channel's gain, offset, noise, settling and column-to-column spread from a handful of block simulations at the same corner. It is run by the model bench of channel.toml (`python3 -m model.bench`), which simulates the drawn core's extraction with the column, sampler and level shifters from their schematics, writes the parameters it measured to measured.toml in its run folder, and compares the model's column gain with two whole-channel reads of the transistors. The parameters that no short simulation can give are in model/recorded.toml, each with its source. A missing or garbled parameter stops the model with its name.

## Parameters

| parameter | from |
|---|---|
| CS, CR, CF, CFP, CTP, CTN, CBAL, top holds | the cap_cmim instances of the extracted core in the bench's netlist |
| island and top wiring, by pair of nets | the extracted core's parasitic capacitors in the same netlist |
| device capacitance of P, N and the tops | AC probe of the channel in the D1 state, islands moved together and apart |
| open-loop transfer and common-mode slope | DC sweep of the amplifier in its loop |
| feedback factor, loop crossover, tail current | AC run of the core in D1 and its operating point |
| noise factor nf, switch and other slot noise | .noise of the bus in the transfer state, summed by device group |
| island differential capacitance in D1 and D2 release | AC probes of the released islands |
| offset mean and spread of D1 - D2 | the 200-seed offset run (doc/long_runs.md) |
| capacitor unit matching | the kit's cap_cmim: 1 % over the square root of the area in um2 |

## Equations

The three nodes that float during D1 and D2 (island P with SP, island N with SN, and the tied tops) keep their charge, so their moves v for a bus move b and an input VR - VS solve K v = q (VR - VS) + k b, with K the capacitance matrix of the three nodes and k their capacitance to the bus.

- Gain. The ideal gain is (dP - dN) for a 1 V input over the feedback factor beta = dN - dP for a 1 V bus move. It equals CS/CF when the islands are balanced and moves with their parasitics. The finite loop gain scales it by 1 / (1 + 1 / (A beta)). The read gain is solved with the amplifier's large-signal transfer at the two inputs that the transistor reads used.
- Offset. The raw offset is D2 - VREF with the measured transfer, and its spread the pair's Pelgrom sigma times the noise gain 1 / beta. After subtraction the island reset injection mismatch and the leakage of a bottom plate over the longest wait (6.2 us) are left.
- Noise. Each sample carries kT (C + Cb) / C^2, each island reset 4 kT C_dm moved to the bus and referred back by the gain, and the amplifier nf kT / (beta Cc) in each of the two slots, with the transfer switches' and the remaining devices' slot noise from the same .noise run.
- Settling. The bus slews at I_tail / Cc until the needed rate falls below it, then closes with tau = 1 / (2 pi f_c) to 0.1 % of the 400 mV step.
- Columns. Each of 256 columns draws its offset from the recorded spread and each capacitor unit of CS, CR, CF and CFP from the kit's matching (fixed seed 1). FPN is the rms across columns of D1 - D2 at an input level.

## Agreement

Model bench runs of 2026-12-23 on commit 993074a (`make linearity fpn JOBS=4`, one `signoff sim` a corner), parameters from the extracted core.

| corner | transistor gain | model gain | error (%) | model nf | model noise at 70 C (uV) | model settling (ns) |
|---|---|---|---|---|---|---|
| typ | 2.0087 | 2.0121 | 0.17 | 13.2 | 356 | 31.9 |
| slow_cold | 2.0076 | 2.0093 | 0.09 | 12.9 | 332 | 34.6 |
| slow_hot | 2.0068 | 2.0091 | 0.11 | 12.1 | 329 | 40.7 |
| fast_hot | 2.0086 | 2.0154 | 0.34 | 12.1 | 374 | 31.4 |

The row model_agreement (at most 1 %) is met at every corner. The model reads the gain a little high at every corner and most at fast_hot, where its amplifier gain (6,245) is lowest.

The model's noise at 70 C is 3 % to 9 % above the noise bench's (319 to 344 uV in the sign-off run of 2251a49), so it judges a noise change conservatively. Its settling misses the bench's order of corners: 31 ns at fast_hot against the bench's 39.5 ns, and 41 ns at slow_hot against 35 ns. The single-pole account leaves out the ring after slewing, which sets fast_hot, and takes the slow corners' slewing as longer than it is. Its test-mode error (0.45 % to 0.47 %) lies within the testmode bench's 0.13 % to 0.50 %. Its leakage term over the wait is 1.5 uV at most (fast_hot), while the long-wait read on the extracted core found a 1.2 mV offset in the last slot (doc/long_runs.md), so the model does not hold what sets that read.

## Records

### Linearity over the whole range

`make linearity` draws the model's transfer from D1 = 0.15 V to VDD - 0.15 V at each corner from the bench's parameters (picture doc/model_linearity.png).

| corner | INL (% FS) | gain | D1 range (V) |
|---|---|---|---|
| typ | 0.0157 | 2.01198 | 0.150 to 1.050 |
| slow_cold | 0.0061 | 2.00925 | 0.150 to 0.930 |
| slow_hot | 0.0191 | 2.00893 | 0.150 to 0.930 |
| fast_hot | 0.0491 | 2.01487 | 0.150 to 1.170 |

The model holds only the amplifier's large-signal transfer, so its INL is a floor. The inl bench on the transistors reads 0.08 % to 0.12 % (sign-off run of 2251a49), set by the column and the sampler as much as by the amplifier.

### Fixed-pattern and temporal noise across 256 columns

`make fpn` draws the 256-column map (picture doc/model_fpn.png at typ). FPN is at the output, the rms of D1 - D2 across columns about their mean. Temporal noise is input-referred at the corner's own temperature.

| corner | FPN dark (mV) | FPN at 0.35 V input (mV) | gain spread (%) | temporal noise (uV) |
|---|---|---|---|---|
| typ | 0.465 | 0.685 | 0.0717 | 333 |
| slow_cold | 0.465 | 0.684 | 0.0715 | 296 |
| slow_hot | 0.465 | 0.684 | 0.0715 | 328 |
| fast_hot | 0.465 | 0.686 | 0.0719 | 374 |

The dark FPN is the recorded offset spread (0.51 mV over 200 seeds), drawn here for 256 columns, and the same at every corner because that spread was measured at typ only. The capacitor matching adds a gain spread of 0.07 %, which lifts the FPN at full scale to 0.69 mV. Referred to the input, the dark FPN is 0.23 mV and the temporal noise 0.30 to 0.37 mV, so the FPN stays below the temporal noise over the whole range.

## Planted fault

tests/faults/cc_drawn_small.patch draws the Ahuja capacitor Cc 24.1 um square instead of 48.2 um, in both the schematic and the layout script, so Cc falls to about a quarter. The model reads Cc from the netlist. On a patched copy at typ (single-bench runs of 2026-12-23) its slew rate rose from 110 to 439 V/us, its loop time constant fell from 4.6 to 1.9 ns and its amplifier noise rose from 194 to 363 uV, while the loop bench read a phase margin of 14.5 deg at typ and 6.4 deg at slow_cold, so the phase_margin row fails. A first version drew CTP at 8.95 um instead of 9.95 um and was caught by the testmode bench (16.4 % test-mode error at typ, the model's test error 17.6 %). It was replaced because the testmode bench at four corners added about five minutes to each CI run.
