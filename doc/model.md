# Error and noise model

The model (model/) predicts the channel's gain, offset, noise, settling and column-to-column spread from a handful of block simulations at the same corner. It is run by the model bench of channel.toml (`python3 -m model.bench`), which simulates the drawn core's extraction with the column, sampler and level shifters from their schematics, writes the parameters it measured to measured.toml in its run folder, and compares the model's column gain with two whole-channel reads of the transistors. The parameters that no short simulation can give are in model/recorded.toml, each with its source. A missing or garbled parameter stops the model with its name.

## Parameters

| parameter | from |
|---|---|
| CS, CR, CF, CFP, CTP, CTN, top holds | the cap_cmim instances of the extracted core in the bench's netlist |
| island and top wiring, by pair of nets | the extracted core's parasitic capacitors in the same netlist |
| device capacitance of P, N and the tops | AC probe of the channel in the D1 state, islands moved together and apart |
| open-loop transfer and common-mode slope | DC sweep of the amplifier in its loop |
| feedback factor, loop crossover, tail current | AC run of the core in D1 and its operating point |
| noise factor nf, switch and other slot noise, noise band, flicker share | .noise of the bus in the transfer state from 100 kHz, summed by device group, the devices biased between the strobes weighted for the 140 ns strobe gap as the noise bench weights them |
| island differential capacitance in D1 and D2 release | AC probes of the released islands |
| offset mean and spread of D1 - D2 | the 200-seed offset run (doc/long_runs.md) |
| capacitor unit matching | the kit's cap_cmim: 1 % over the square root of the area in um2 |

## Equations

The three nodes that float during D1 and D2 (island P with SP, island N with SN, and the tied tops) keep their charge, so their moves v for a bus move b and an input VR - VS solve K v = q (VR - VS) + k b, with K the capacitance matrix of the three nodes and k their capacitance to the bus.

- Gain. The ideal gain is (dP - dN) for a 1 V input over the feedback factor beta = dN - dP for a 1 V bus move. It equals CS/CF when the islands are balanced and moves with their parasitics. The finite loop gain scales it by 1 / (1 + 1 / (A beta)). The read gain is solved with the amplifier's large-signal transfer at the two inputs that the transistor reads used.
- Offset. The raw offset is D2 - VREF with the measured transfer, and its spread the pair's Pelgrom sigma times the noise gain 1 / beta. After subtraction the island reset injection mismatch and the leakage of a bottom plate over the longest wait (6.2 us) are left.
- Noise. Each sample carries kT (C + Cb) / C^2, each island reset 4 kT C_dm moved to the bus and referred back by the gain, and the amplifier nf kT / (beta Cc) in each of the two slots, with the transfer switches' and the remaining devices' slot noise from the same .noise run. The devices that stay biased between the D1 and D2 strobes (the folding stage but its Cc switch, the floating pair of the class-AB stage and the bias) give D1 and D2 correlated noise, so their density counts with 4 sin^2(pi f dt) in D1 - D2 and the others with 2; nf carries half of that power, a slot's share. The noise band printed is the amplifier's power without flicker over twice its density at 100 kHz, and the flicker share the flicker generators' part of the weighted power.
- Headroom. Island P's move from VCM at full scale (island_swing_mv) is solved from the same charge equations with the read's bus level; it is the input pair's common-mode range that the CT short widens.
- Settling. The bus slews at I_tail / Cc until the needed rate falls below it, then closes with tau = 1 / (2 pi f_c) to 0.1 % of the 400 mV step.
- Columns. Each of 256 columns draws its offset from the recorded spread and each capacitor unit of CS, CR, CF and CFP from the kit's matching (fixed seed 1). FPN is the rms across columns of D1 - D2 at an input level.

## Agreement

Model bench runs of 2026-12-24 on the circuit of commit bd13115 (Cc at 3.0 pF), one a corner, parameters from the extracted core, beside the benches of the clean-clone CI run of bd13115. That CI run's own model bench stopped at slow_cold, where the operating point of its DC sweep fell back to a transient one (doc/failures.md), so these are single `signoff sim` runs of the mended bench.

| corner | transistor gain | model gain | error (%) | model nf | model noise at 70 C (uV) | noise bench (uV) | model amplifier, both slots, 70 C (uV) | noise bench (uV) | model settling (ns) | settle bench (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1.9984 | 1.9976 | 0.04 | 13.2 | 344.4 | 336.7 | 241.9 | 238.6 | 24.4 | 33.1 |
| slow_cold | 1.9994 | 1.9972 | 0.11 | 13.0 | 323.2 | 317.7 | 227.6 | 223.5 | 27.2 | 33.7 |
| slow_hot | 1.9963 | 1.9971 | 0.04 | 12.1 | 320.6 | 317.7 | 223.9 | 223.5 | 31.3 | 36.2 |
| fast_hot | 1.9982 | 2.0013 | 0.16 | 12.4 | 355.2 | 356.2 | 250.9 | 251.0 | 23.8 | 34.7 |

The row model_agreement (at most 1 %) is met at every corner. The model's noise at 70 C lies within 2.3 % of the noise bench's at every corner, and its amplifier term within 1.8 % (slow_cold worst). That agreement is not an independent estimate: the model reads its amplifier term, noise band (39 to 76 MHz) and flicker share (20 % to 26 %) from a .noise run of its own rig of the same transfer state, weighted for the strobe gap as the bench weights it, so it checks the rig, the weighting and the kT/C account. Its settling is 6 to 11 ns shorter than the bench's, because the single-pole account leaves out the ring after slewing, the Ahuja feedforward that slows the closed-loop tail, and the bias lines' recovery. Its test-mode error (0.45 % to 0.52 %) lies within the testmode bench's 0.20 % to 0.61 %. Its island swing at full scale is 193 to 205 mV (island P at 0.31 to 0.32 V), the input pair's common-mode range that the inl bench holds at slow_cold (0.037 % FS in the CI run). Its leakage term over the wait is 0.13 uV at most (fast_hot). The long-wait read (doc/long_runs.md) found the last slot within 0.1 mV of the first, on the core of f7d8b85 with Cc at 3.5 pF.

### Candidates of the noise revision

The candidates of this revision (the CT short, the pair's length and width, the folding current with Cc, the cascodes' width, an isolation resistor, the bias filters, XBAR) were simulated on the schematic and on the extracted core directly, and their figures are in doc/failures.md. The model was not run on each candidate before its simulation, so no model prediction stands beside those figures; the table above gives the model beside the benches for the design as it stands.

## Records

### Linearity over the whole range

The model's transfer from D1 = 0.15 V to VDD - 0.15 V at each corner, from the parameters of the model bench runs of bd13115 above (`python3 -m model.records linearity`, the step that `make linearity` runs after its own model benches; picture doc/model_linearity.png).

| corner | INL (% FS) | gain | D1 range (V) |
|---|---|---|---|
| typ | 0.0138 | 1.99747 | 0.150 to 1.050 |
| slow_cold | 0.0054 | 1.99714 | 0.150 to 0.930 |
| slow_hot | 0.0167 | 1.99692 | 0.150 to 0.930 |
| fast_hot | 0.0448 | 2.00083 | 0.150 to 1.170 |

The model holds only the amplifier's large-signal transfer, so its INL is a floor. The inl bench on the transistors reads 0.037 % to 0.051 % in the CI run of bd13115, set by the column and the sampler as much as by the amplifier.

### Fixed-pattern and temporal noise across 256 columns

The 256-column map from the same parameters (`python3 -m model.records fpn`, the step of `make fpn`; picture doc/model_fpn.png at typ). FPN is at the output, the rms of D1 - D2 across columns about their mean. Temporal noise is input-referred at the corner's own temperature.

| corner | FPN dark (mV) | FPN at 0.35 V input (mV) | gain spread (%) | temporal noise (uV) |
|---|---|---|---|---|
| typ | 0.465 | 0.668 | 0.0691 | 322 |
| slow_cold | 0.465 | 0.667 | 0.0689 | 288 |
| slow_hot | 0.465 | 0.667 | 0.0689 | 321 |
| fast_hot | 0.465 | 0.669 | 0.0693 | 355 |

The dark FPN is the recorded offset spread (0.51 mV over 200 seeds on an earlier core), drawn here for 256 columns, and the same at every corner because that spread was measured at typ only. The capacitor matching adds a gain spread of 0.07 %, which lifts the FPN at full scale to 0.67 mV. Referred to the input, the dark FPN is 0.23 mV and the temporal noise 0.29 to 0.36 mV, so the FPN stays below the temporal noise over the whole range.

## Planted fault

tests/faults/cc_drawn_small.patch draws the Ahuja capacitor Cc 22.3 um square instead of 44.6 um, in both the schematic and the layout script, so Cc falls to about a quarter. The model reads Cc from the netlist. On a patched copy of bd13115 at typ (single runs of the model bench, with its DC sweep mended, and of the loop bench, 2026-12-24) its slew rate rose from 128 to 511 V/us, its loop time constant fell from 3.5 to 1.7 ns and its amplifier noise rose from 186 to 299 uV, while the loop bench read a phase margin of 21.1 deg at typ and 13.5 deg at slow_cold, so the phase_margin row fails. A first version drew CTP at 8.95 um instead of 9.95 um and was caught by the testmode bench (16.4 % test-mode error at typ, the model's test error 17.6 %). It was replaced because the testmode bench at four corners added about five minutes to each CI run.
