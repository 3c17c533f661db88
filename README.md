# Column readout channel

A column readout channel for a capsule-endoscope image sensor in IHP SG13G2. It samples a pixel's signal and reset levels onto bottom-plate sampled cap_cmim capacitors, forms their doubled difference in a pseudo-differential switched-capacitor DTS amplifier (folded cascode with Ahuja compensation and a class-AB output), and settles it onto a shared 1.5 pF bus as D1, then its own offset as D2. The pixel value is D1 - D2.

```
 pixel 2T --COL--+- colbias (hv cascode mirror + PRE)
 + 255 idle rows +- SHS - TS -+                     drawn core dts_core (layout/dts_core.tcl)
                 +- SHR - TR -+--> |CS|- BS/BSP - P -+- folded cascode - class AB (EN) -+- BUS (1.5 pF,
                    XBAR ties     |CR|- BR/BRN - N -+   CF to BUS, CFP to VREF, CTN, CTP |   32 channels)
 sequencer (SystemVerilog, d_cosim) -> lv switches, hv switches through level shifters
```

## Results

Rows are judged at four corners (typ; slow_cold: ss, 1.08 V, 0 C; slow_hot: ss, 1.08 V, 70 C; fast_hot: ff, 1.32 V, 70 C). Every channel bench simulates the extracted netlist of the drawn core (Magic, capacitance only) with the column, sampler and level shifters from their schematics. Figures are from the whole sign-off run `signoff run signoff/channel.toml` in the clean-clone `.ci/run` of 2026-12-23 on commit 95a31bc, whose design and benches are those of this tree (source: extracted core).

| row | limit | typ | worst (corner) | status |
|---|---|---|---|---|
| gain of D1 - D2, whole channel ramp | 1.94 to 2.06 V/V | 2.0112 | 2.0112 (typ) | met |
| phase margin | at least 60 deg | 80.5 | 73.2 (slow_cold) | met |
| D1 settling, 400 mV to 0.1 % | at most 50 ns | | 39.5 (fast_hot) | met |
| D1 settling, stretch | at most 30 ns | | 39.5 (fast_hot) | missed (stretch) |
| INL, 0.15 V to VDD - 0.15 V | at most 0.5 % FS | | 0.123 (slow_hot) | met |
| offset after subtraction, 20 seeds at typ | at most 1.5 mV | | 1.15 (seed 2) | met |
| offset after subtraction, no mismatch | at most 1.5 mV | 0.56 | 0.56 (typ) | met |
| supply step shift | at most 1 mV | | 0.088 (slow_hot) | met |
| input-referred noise at 70 C, estimate from .noise | at most 300 uV rms | | 344 (fast_hot) | missed, pending |
| test-mode gain error | at most 1 % | 0.13 | 0.50 (fast_hot) | met |
| power, every supply | at most 800 uW | 661 | | met |
| amplifier PSRR at 100 kHz, stretch | at least 45 dB | 47.7 | 45.1 (slow_hot) | met (stretch) |
| column headroom | at least 100 mV | | 414 (slow_cold) | met |

Printed beside the rows: bus 1.49 pF at typ (1.39 to 1.59 pF elsewhere), of which an idle channel brings 42 fF (21 fF of devices, 21 fF of drawn wiring); feedback factor 0.195 to 0.212; strobe to EN falling 5.0 ns; largest hv gate 3.33 V; the ramp reads monotonic at every corner. The 200-seed offset run (doc/long_runs.md) has one seed of 200 at 1.57 mV, past the 1.5 mV that the 20-seed row sets. The model, logic and flow rows are not built yet. Every missed row and every part not built yet is listed with its reason in signoff/pending, except the stretch rows, which gate nothing.

The drawn core passes its own sign-off, `signoff run signoff/dts_core.toml` (same CI run): DRC and LVS clean, 77,849 um2, and core phase margin 73.6 deg at worst (slow_cold) on the extracted netlist. The crossings of the specification's ranges are in doc/crossings.md, the long runs (long wait, 200 mismatch seeds) in doc/long_runs.md, the design review in doc/design_review.rst and the design failures in doc/failures.md.

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem, Icarus Verilog, Magic and KLayout. Only a last line of SIGNOFF PASS is signed off.

    make read       # sets up and runs the whole-channel ramp read at typical (D1, D2, gain)
    make test       # sets up and passes the tests
    make layout     # draws the core into build/dts_core.gds and doc/dts_core_layout.png
    make crossings  # each block's shortest bench at the crossings of the ranges
    make longwait   # last channel of a 32-channel bus after the full wait, fast_hot
    make mismatch   # offset over 200 fixed seeds
