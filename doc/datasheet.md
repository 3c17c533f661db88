# Column readout channel

The channel reads one pixel column of a capsule-endoscope image sensor in IHP SG13G2. It samples the column's signal and reset levels onto bottom-plate sampled cap_cmim capacitors, forms their doubled difference in a pseudo-differential switched-capacitor DTS amplifier, and settles it onto a shared 1.5 pF bus as D1. It then drives its own offset as D2, taken with both islands reset and the loop closed as for D1. The pixel value is D1 - D2, so each pixel costs two bus symbols. The same D2 path with a test charge on one island gives the production tester a test mode.

The 256 columns share eight buses of 32 channels, so each bus carries 31 idle channels. A SystemVerilog sequencer at 100 MHz runs the row and hands the bus from column to column.

## Block diagram

```
 pixel 2T --COL--+- colbias (hv low-voltage cascode mirror, PRE)
 + 255 idle rows +- SHS - TS -+                         dts_core (drawn)
                 +- SHR - TR -+-> CS - BS/BSP - P -+- CFP to VREF, CTP shorted to P (test rows: VCM, VTST)
                    XBAR ties    CR - BR/BRN - N -+- CF to BUS, CTN shorted to N (test rows: VCM)
                                                  +- folded cascode, Ahuja Cc - class AB (EN) -+- BUS
 sequencer (rtl/sequencer.sv) -> lv switches directly, hv switches through level shifters (VGH)
```

| block | source | contents |
|---|---|---|
| colbias | xschem/colbias.sch | hv low-voltage cascode mirror (2 uA), its cascode bias branch, PRE pull-down |
| lvlshift | xschem/lvlshift.sch | hv PMOS latch on VGH, hv NMOS pull-downs, lv input inverter |
| sampler | xschem/sampler.sch | hv SHS and SHR, XBAR 12u/0.6u, with 100 fF holds on TS and TR |
| dtsnet | xschem/dtsnet.sch | CS, CR (4 units each), CF, CFP (2 units), CTN, CTP (1 unit), unit 125 fF; lv island resets and bottom-plate sampling switches, hv transfer switches BSP and BRN (1u/0.45u, no leakage from the waiting bottom plates); CTP and CTN shorted onto their islands in normal rows and put on VCM and VTST by TROW in test rows; TST transmission gate, hv SB |
| foldcascode | xschem/foldcascode.sch | PMOS pair 40u/0.13u, NMOS folding cascodes, PMOS wide-swing loads, Ahuja Cc 3.0 pF on F2 behind an hv switch |
| classab | xschem/classab.sch | floating-pair class-AB output, EN parks the output gates |
| ampbias | xschem/ampbias.sch | cascode and floating-pair bias from IBAMP |
| dts_core | spice/dts_core.spice, layout/dts_core.tcl | the amplifier and the DTS network, drawn in Magic |
| channel | spice/channel.spice | colbias, sampler, dts_core and the level shifters |
| sequencer | rtl/sequencer.sv | phase generator for one bus of 32 channels |

## Ports

| port | range | use |
|---|---|---|
| VDD, VSS | 1.08 to 1.32 V | amplifier, DTS network, logic and level-shifter inputs |
| VDDPIX | 3.0 to 3.6 V | column mirror and pixel |
| VGH | min(VDDPIX, 3.3 V) | high level of every hv gate |
| COL | 0 V to the 2T pixel's reset level | pixel column |
| BUS | 0.15 V to VDD - 0.15 V | shared output bus, 1.5 pF with 32 channels |
| IBCOL | 2 uA from VDDPIX | column mirror reference |
| IBAMP | 10 uA from VDD | amplifier bias reference |
| VCM | 0.12 V | bottom plates, island resets, amplifier input common mode |
| VREF | 0.2 V | output zero level |
| VTST | VCM to VCM + 0.3 V | test-charge reference |
| PRE, SHS, SHR, XBAR, SB, BSP, BRN | lv logic | hv switch gates through level shifters |
| BS, BR, NRST, PRST, SL, TST, EN | lv logic | DTS network and output enable |
| TROW | lv logic | high through a test row: CTP and CTN off their islands, onto VCM (and CTP onto VTST with TST) |

The hv SHS and SHR switches are gated at VGH and lose their overdrive near 2 V through the body effect. With VGH at 3.0 V a column at 2.0 V to 2.2 V is therefore not sampled and the read fails. The 2T pixel, whose RESET comes at VGH through the level shifter, holds the column well below that level. Its reset level reads 1.04 V to 1.29 V with VGH at 3.0 V and up to 1.53 V with VGH at 3.3 V (colbias bench, `make crossings` on bd13115).

VCM, VREF and VTST are ground-referred references from outside the IP. Every bias comes from IBCOL and IBAMP, so no block is self-biased and none needs a start-up circuit.

### Reference sources

VCM and VREF are shared by all 256 channels, so their sources are specified for the array. Each must come through the resistance and onto the on-chip decoupling below.

| reference | source resistance, up to 20 MHz | on-chip decoupling to VSS |
|---|---|---|
| VCM | at most 10 Ohm | 1 nF to 2 nF |
| VREF | at most 10 Ohm | 1 nF to 2 nF |

The time constant of the resistance with the decoupling and the array's own 0.5 nF must stay under 25 ns, so more decoupling needs proportionally less resistance. 1 nF of cap_cmim takes about 0.67 mm2.

The largest load comes at the start of every row. When SHS and SHR close after pre-discharge, both top plates of all columns fall toward the discharged columns and come back with them, and the charge moves through CS onto VCM. VCM must recover within the 370 ns before the BS instant and stand at the same level at the BS and BR instants, because D1 takes the difference of the two bottom-plate samples. VREF carries the idle islands' CFP and CF (about 150 pF to VCM) and must stand at the same level at the D1 and D2 strobes. The D2 resets in each slot, one channel on each of the eight buses, moved VCM by at most 61 uV and VREF by at most 0.11 mV in the run of the rig below. In a bright row each of those resets also returns CF (D1 - VREF) to VREF, up to 1.7 pC a slot. The copy holds a dark row, so this charge is an estimate. It moves VREF by 0.8 mV to 1.5 mV, and with 1 nF to 2 nF of decoupling at 10 Ohm at most 3 uV of it is left at the channel's D2 strobe 120 ns later, a gain error under 0.001 %.

The offset bench at fast_hot on the extracted core checks this, with the other 255 channels of a dark row on both lines as scaled kit devices (spice/refload.spice). The runs below are single `signoff sim` runs of that bench with no mismatch. All but the last were made on commit 533a59b, before BSP and BRN became thick-oxide switches and before SHR closed with SHS; that commit was lost with the machine that made it and is not in this history. The last row is `make references` on commit f7d8b85, where both top plates of every column make the row-start trip. The rows at 0.1 Ohm, 2 nF and 30 Ohm are the same deck with the source changed, and the first row is the rig of commit 9fed5e2, where each line was driven through 1 kOhm into the channel alone. Each reference is read against its median over the run, at the mid-swing of the BS and BR gates and of NRST at the island release.

| source | residual D1 - D2 (mV) | VCM at BS, BR, release (uV) | VCM peak (mV) | VREF peak (mV) |
|---|---|---|---|---|
| 1 kOhm, one channel's load | 0.242 | -4606, -4971, -19687 | -94 | 52 |
| 0.1 Ohm, 2 nF | 0.211 | -0.6, -0.6, -0.6 | -3.9 | -0.05 |
| 10 Ohm, 1 nF (the rig) | 0.215 | -35, -36, -28 | -46 | -5.0 |
| 10 Ohm, 2 nF | 0.216 | -33, -35, -39 | -28 | -1.7 |
| 30 Ohm, 2 nF | 0.326 | 110, -105, -127 | -29 | -1.9 |
| 10 Ohm, 1 nF (the rig), f7d8b85 | 0.154 | -53, -37, -28 | -77 | -8.4 |

At 10 Ohm the references added about 5 uV to the residual on 533a59b and -28 uV on f7d8b85 (0.182 mV without the copy), against the 0.3 mV offset budget; `make references` gives every corner in doc/long_runs.md. The offset bench prints these reference figures with every run (measure/references.py). At 30 Ohm the row-start charge has not decayed by the BS instant, and VCM stands 0.21 mV apart at the two samples.

With the 10 Ohm and 1 nF source and the copy in the rig, every other whole-channel bench held its row at the corner where it is worst (single `signoff sim` runs of 533a59b, the lost commit above, extracted core).

| bench, corner | figure | limit |
|---|---|---|
| ramp, typ | gain 1.9973, power 659.8 uW | 1.94 to 2.06, at most 800 uW |
| settle, fast_hot | D1 settling 38.1 ns | at most 50 ns |
| inl, slow_hot | 0.086 % FS | at most 0.5 % |
| supply, slow_cold | 0.350 mV (0.309 mV on commit 9fed5e2) | at most 1 mV |
| testmode, fast_hot | 0.745 % | at most 1 % |
| model, fast_hot | model's column gain against the transistors, 0.162 % | at most 1 % |

The copy adds 55 to 75 % to a whole-channel transient, so CI's benches drive VCM and VREF from the same 10 Ohm and 1 nF without it, and `make references` runs the offset bench with it at every corner (doc/long_runs.md). On commit 9285220 it moves the residual by 2 to 4 uV.

## Operation

One row takes 750 ticks of 10 ns with 32 channels on a bus. The sequencer's outputs are registered; EN and SB are held half a tick longer on the falling clock edge, so the next stage strobes the bus (D1V, D2V) while the loop is still closed.

| phase | events | length |
|---|---|---|
| pre-discharge | PRE pulls COL low; NRST, PRST, BS, BR on | 5 ticks |
| signal | SEL high, SHS and SHR on; BS opens (the sample instant), SHS and SHR a tick later | 40 ticks |
| reset | RESET pulse (10 ticks), then SHR on; BR opens (the sample instant), SHR a tick later | 50 ticks |
| wait | samples held as bottom-plate charge until the channel's turn | up to 6.2 us |
| island step | in the previous channel's D2 slot: NRST and PRST off, BSP and BRN on, XBAR on, SL off, SB on | 15 ticks |
| D1 slot | EN on, the loop closes through the bus, D1V strobes the bus 50 ns after EN rises | 5 ticks |
| D2 slot | EN and SB off, SL on, NRST and PRST pulse with the tops tied, SL off, SB and EN on, D2V strobes, then EN and SB open | 15 ticks |

SHR follows the column through the signal phase so that TR stands at this row's signal level when BS opens; a TR left floating at the previous read's crossbar level put that level into SP's charge through the wiring between them, and a read moved by up to about 0.4 mV with the row before it. The tied tops carry the turn-off charge of SHS, SHR and XBAR to both islands alike, so it cancels in the pseudo-differential pair. D1 = VREF + (CS/CF)(VR - VS) + offset, and D2 = VREF + offset, where the offset is the amplifier's input offset times the noise gain. An over-range pixel clips D1 high and reads white.

## Test mode

In a normal row TROW is low and CTP and CTN have both plates on their islands, so they hold no charge and add neither to the islands' kT/C nor to the feedback factor. While the test input is high at the start of a row, the sequencer raises TROW with the row's pre-discharge and holds it to the row's end: CTP's and CTN's outer plates leave the islands for VCM, XBAR stays on through sampling, and BS and BR open at one instant, so the inputs are shorted. After the island step TST moves CTP from VCM to VTST, and

    D_test - D2 = CTP (VTST - VCM) / CF

The tester's gain (D_test - D2) CS / (CTP (VTST - VCM)) equals the normal gain CS / CF when the units match. A request that arrives mid-row takes effect at the next row, so a read is never split. In the drawing T and TN run behind VSS shields, because their wiring to P adds to the test charge (about 0.7 % of the test gain for each fF, from two testmode runs at fast_hot on trial drawings).

## Performance

Each row is judged at four corners: typ (tt, 1.2 V, 27 C, VDDPIX 3.3 V), slow_cold (ss, 1.08 V, 0 C, VDDPIX 3.0 V, wcs passives), slow_hot (ss, 1.08 V, 70 C, wcs) and fast_hot (ff, 1.32 V, 70 C, bcs). Every channel bench runs the whole channel with its sequencer through d_cosim, the drawn core from its Magic extraction (capacitance only) and the column, sampler and level shifters from their schematics. "Extracted core" below means that netlist. The analog figures are from the whole sign-off run `signoff run signoff/channel.toml` in the clean-clone `.ci/run` of 2026-12-24 on commit bd13115, whose circuits and benches are those of this tree. That run took 32.9 minutes on 8 cores, over the 30 minutes that CI aims at. Its model bench stopped at slow_cold on an operating point (doc/failures.md), so the model's row comes from single runs of the mended model bench on the same circuit (doc/model.md).

| row | limit | worst | corner | source | status |
|---|---|---|---|---|---|
| gain of D1 - D2, ramp read at typ | 1.94 to 2.06 V/V | 1.9986 | typ | extracted core | met |
| gain of D1 - D2, ramp read at every corner | 1.94 to 2.06 V/V | 1.9964 (1.9986 at the most) | slow_hot | extracted core | met |
| phase margin in the DTS loop with the bus | at least 60 deg | 73.2 | slow_cold | extracted core | met |
| D1 settling to 0.1 % of a 400 mV step | at most 50 ns | 36.2 | slow_hot | extracted core | met |
| D1 settling, stretch | at most 30 ns | 36.2 | slow_hot | extracted core | missed (stretch) |
| INL, 0.15 V to VDD - 0.15 V | at most 0.5 % FS | 0.051 | slow_hot | extracted core | met |
| offset after subtraction, 20 seeds at typ (zero-input intercept of a dark and a brighter read) | at most 1.5 mV | 0.58 | typ, seed 14 | extracted core | met |
| offset after subtraction, no mismatch (zero-input intercept of a dark and a brighter read) | at most 1.5 mV | 0.39 | typ | extracted core | met |
| shift for a 30 mV supply step | at most 1 mV | 0.21 | slow_cold | extracted core | met |
| input-referred noise at 70 C, an estimate from .noise | at most 300 uV rms | 356.2 | fast_hot | extracted core | missed, pending |
| test-mode gain error, no mismatch | at most 1 % | 0.61 | fast_hot | extracted core | met |
| power, both supplies, at typ | at most 800 uW | 662 | typ | extracted core | met |
| amplifier PSRR at 100 kHz, stretch | at least 45 dB | 43.9 | slow_hot | extracted core | missed (stretch) |
| column headroom above the mirror limit | at least 100 mV | 414 | slow_cold | schematic (column) | met |
| model's column gain against the transistors | at most 1 % | 0.16 | fast_hot | model, parameters from the extracted core | met |

The offset bench reads a dark and a brighter 2T pixel and takes the zero-input intercept of D1 - D2 through the two, because soft-reset lag and droop keep a dark pixel's signal and reset levels 10 to 22 mV apart. The specification speaks of D1 - D2 with equal signal and reset levels. The test-mode row is judged without mismatch, like the offset row at every corner. With capacitor and transistor mismatch the test gain can differ from the normal gain by more than 1 %, because the CTP unit's mismatch against CS and CF moves the test gain directly, so a production limit must allow for the units' matching.

The drawn core has its own sign-off, `signoff run signoff/dts_core.toml`, in the same CI run: DRC clean, LVS matched, 79,025 um2, 1,659 fF of extracted wiring, and a core phase margin of 73.2 deg at slow_cold on the extracted netlist. Its islands P and N are drawn as mirror images about an axis, with their spines in a shielded corridor, and differ by 0.39 to 0.45 fF over the corners (373.2 and 372.8 fF at typ, core bench).

Printed beside the rows in the same CI run: the bus is 1.49 pF at typ (1.39 to 1.59 pF); the feedback factor is 0.257 to 0.272; VDD takes 613 uW at typ over the ramp read; the largest hv gate voltage is 3.38 V (fast_hot); the ramp reads monotonic at every corner, an over-range pixel included. The settle bench prints the bus's ring and its error 30, 40 and 50 ns after EN: at slow_hot 4.9 mV and -1.24, -0.10 and +0.12 mV, the bus passing its final value as the bias lines recover from the kick of slewing; at fast_hot 47.3 mV and -1.04, -0.22 and -0.13 mV. At the crossing of fast transistors and wcs passives at 70 C, which `make crossings` runs (doc/crossings.md), D1 settles in 42.7 ns.

Noise misses its row by 12 % at typ (336.7 uV) and 19 % at fast_hot (356.2 uV). At fast_hot the kT/C terms are CS 97.5, CR 97.6, D1 reset 114.5 and D2 reset 178.1 uV and the amplifier over both slots 251.0 uV (input pair 153.7, sinks 99.9, loads and cascodes 84.3, switches 137.4; the 1u/0.45u thick-oxide transfer switches, with a higher on-resistance than the former 6u thin-oxide ones, raised the switch term from 69.3 uV). The noise bench runs .noise of the bus in the transfer state from 100 kHz, with the islands held at VCM and the bus near mid-range through 100 MOhm paths; the devices that stay biased between the D1 and D2 strobes (the folding stage, the floating pair and the bias) are weighted by 4 sin^2(pi f dt) with dt = 140 ns, the D1V to D2V spacing that the sequencer bench asserts, because their noise below a few MHz cancels in D1 - D2, and the devices that EN switches off between the strobes, and the kT/C terms, count as independent (counted all independent, the total at fast_hot would read 360.8 uV). The amplifier's density at fast_hot is 66.5 nV/rtHz at 1 MHz, 33.7 at 10 MHz and 23.4 at 100 MHz, and stays near that floor to about 150 MHz, where the charge-to-bus response peaks: above the loop's crossover the Ahuja Cc carries the first stage's noise to the bus (doc/noise_density.png). The attempts and the analysis are in signoff/pending and doc/failures.md.

## Model predictions

The error and noise model (doc/model.md) takes its parameters from block simulations of the extracted core at each corner and compares its column gain with two whole-channel reads. The figures below are from single runs of the model bench at each corner on the circuit of bd13115 (doc/model.md), drawn from their parameters by `python3 -m model.records fpn` (the step that `make fpn` runs after its own model benches). Across 256 columns it predicts:

| corner | FPN dark, output (mV) | FPN at 0.35 V input, output (mV) | gain spread (%) | temporal noise, input (uV) |
|---|---|---|---|---|
| typ | 0.465 | 0.668 | 0.069 | 322 |
| slow_cold | 0.465 | 0.667 | 0.069 | 288 |
| slow_hot | 0.465 | 0.667 | 0.069 | 321 |
| fast_hot | 0.465 | 0.669 | 0.069 | 355 |

The temporal noise is at each corner's own temperature (the noise row's 70 C figures are in the table above). Referred to the input the dark FPN is 0.23 mV, below the temporal noise at every corner. The offset spread behind it is that of the earlier core; on f7d8b85 the offset reads a deviation of 0.248 mV at typ and 0.277 mV at fast_hot over 200 seeds (doc/long_runs.md), which the model was not run against. The model's linearity over the whole range (0.005 % to 0.045 % FS) holds only the amplifier's transfer and is a floor under the inl bench's 0.037 % to 0.051 %.

![FPN map](model_fpn.png)

## Sequencer

The sequencer is checked by two Icarus testbenches and taken through the kit's stock OpenROAD flow. Both are command benches of channel.toml with no corners, and the figures below come from the clean-clone CI run of bd13115.

| row | limit | figure | source | status |
|---|---|---|---|---|
| self-checking bench, mismatched output-cycles | 0 | 0 | RTL in Icarus | met |
| outputs unknown after reset and through reset mid-row | 0 | 0 | RTL in Icarus | met |
| routing and antenna violations | 0 | 0 | routed block | met |
| worst setup slack, slow and fast, 5 % derate, 100 MHz | at least 0 ns | 0.436 (slow) | routed block, OpenSTA | met |
| worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.174 (fast) | routed block, OpenSTA | met |

The self-checking bench (tb/sequencer_tb.sv) holds the operation table as on and off times for each output and compares every output bit on every half cycle. It runs a 32-column bus, the 2-column bus of the channel benches and the settle bench's longer D1 slot side by side, over whole normal and test rows, with test requests arriving and leaving mid-row and a reset in the middle of a D2 slot. It also asserts the relations that the analog side needs: BS opens a tick before SHS, BS and BR open together in test rows, one EN at most is on, and each strobe comes while its EN is still on. The reset test (tb/sequencer_reset_tb.sv) counts every X or Z output bit before the first clock, on every half cycle, and around resets asserted in a D1 and a D2 slot.

The routed sequencer (flow/run.sh, 32 columns) has 4,703 cells in 55,466 um2 of cells on a die of 126,078 um2 (about 355 um square). It routed in 7.4 minutes in the CI run, beside the channel's benches. The self-checking bench compared 1,497 to 6,457 normal and 600 to 3,000 test half cycles on its three buses with no mismatch, and the reset test 4,595 samples of 422 outputs with no unknown. Setup is set by the falling-edge EN register to the EN outputs, and hold by the register that marks the first readout.

## Planted faults

Each sign-off run applies five deliberate slips to a copy of the project and expects a row to catch each one.

| fault | slip | caught by |
|---|---|---|
| cc_on_diode_side | Ahuja Cc taken to the diode-side folding node, schematic and layout | phase_margin (loop bench) |
| cc_drawn_small | Cc drawn 22.3 um square instead of 44.6 um, schematic and layout, which moves the model's slew rate and noise | phase_margin (loop bench) |
| cs_unit_off_island | one CS unit of the array drawn as a CR unit in the layout | LVS of dts_core.toml |
| test_bs_late | BS opens a tick after BR in test rows | logic_bench |
| shr_floats_in_signal | SHR stays open through the signal phase, so TR floats at the previous read's crossbar level | logic_bench |

## Curves

Each plot is drawn by `make plots` from the run folders of a whole sign-off run, at the corner where its figure is worst, and names its generator (measure/plots.py), bench, corner and run. The plots here, and the density below, come from the clean-clone CI run of bd13115 (extracted core), the run of the tables above.

![Ramp transfer and INL](transfer.png)

The inl bench's reads at slow_hot. The INL is a bow. The lowest read (D1 0.13 V) and the highest (D1 0.93 V, 0.15 V below VDD at 1.08 V) sit 0.051 % and 0.035 % above the fit, and the middle reads up to 0.032 % below it.

![D1 settling](settling.png)

D1 of the settle bench at slow_hot. The bus slews from 140 mV for about 18 ns, rings by 5 mV, and enters the 0.1 % band at 36.2 ns. The bias lines, recovering from the kick of slewing, then hold it about 0.14 mV past its final value until it decays over the next 100 ns.

![Loop gain and phase](loop.png)

The return ratio of the DTS loop with the bus at slow_cold, in the D1 and the test configuration, from three current injections.

![Noise breakdown](noise.png)

The input-referred terms at fast_hot and 70 C, with the amplifier's share split by device group.

![Noise density](noise_density.png)

The noise bench's bus density at fast_hot in the transfer state, in total and by group, beside the charge-to-bus response (`make density`). The lines mark 1/dt and 1/(2 dt) for the 140 ns strobe gap, below which the weighting cancels the biased devices' noise.

![Drawn core](dts_core_layout.png)

The drawn core, made by `make layout` (layout/dts_core.tcl and layout/picture.py).
