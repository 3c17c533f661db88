# Column readout channel

A column readout channel for a capsule-endoscope image sensor in IHP SG13G2. It samples a pixel's signal and reset levels onto bottom-plate sampled cap_cmim capacitors, forms their doubled difference in a pseudo-differential switched-capacitor DTS amplifier (folded cascode with a class-AB output), and settles it onto a shared 1.5 pF bus as D1, then its own offset as D2. The pixel value is D1 - D2.

```
 pixel 2T --COL--+- colbias (hv cascode mirror + PRE)
                 +- SHS - TS -|CS|- BS/BSP - P -+- folded cascode - class AB (EN) - BUS
                 +- SHR - TR -|CR|- BR/BRN - N -+   CF to BUS, CFP to VREF, CTN, CTP
 sequencer (SystemVerilog, d_cosim) -> lv switches, hv switches through level shifters
```

## Results (schematic)

Every figure below comes from the whole sign-off run, `signoff run signoff/channel.toml`, in the clean-clone CI run of 2026-12-22, on the schematic netlists: no layout is drawn or extracted yet. Worst is over the four corners (typ, slow_cold, slow_hot, fast_hot); noise is at 70 C.

| row | limit | typ | worst (corner) | status |
|---|---|---|---|---|
| gain of D1 - D2, whole channel ramp | 1.94 to 2.06 V/V | 2.001 | 1.995 (slow_hot), 2.009 (fast_hot) | met |
| phase margin | at least 60 deg | 72.9 | 66.8 (slow_cold) | met |
| D1 settling, 400 mV to 0.1 % | at most 50 ns | 43.3 | 43.8 (fast_hot) | met |
| D1 settling, stretch | at most 30 ns | 43.3 | 43.8 (fast_hot) | missed |
| INL, 0.15 V to VDD - 0.15 V | at most 0.5 % FS | 0.041 | 0.21 (fast_hot) | met |
| offset after subtraction, 20 seeds | at most 1.5 mV | 0.37 at most | | met |
| supply step shift | at most 1 mV | 0.084 | 0.35 (fast_hot) | met |
| input-referred noise | at most 300 uV rms | 501 | 503 (fast_hot) | missed |
| test-mode gain error | at most 1 % | 0.073 | 1.81 (fast_hot) | missed |
| power | at most 800 uW | 266 | | met |
| PSRR at 100 kHz, stretch | at least 45 dB | 38.7 | 37.3 (slow_hot) | missed |
| column headroom | at least 100 mV | 922 | 587 (slow_cold) | met |

Printed beside the rows at typ: bus 1.51 pF, slewing 6.3 ns, feedback factor 0.243, amplifier quiescent current 271 uA, largest hv gate 3.33 V, over-range pixel monotonic. The model, logic and flow rows are not built yet. Every missed row and every part not built yet is listed with its reason in signoff/pending, except the two stretch rows, which gate nothing and which the sign-off does not let the list hold.

## Use

The project needs `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS is signed off.

    make read    # sets up and runs the whole-channel ramp read at typical (D1, D2, gain)
    make test    # sets up and passes the tests
