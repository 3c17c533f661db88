# Column readout channel

A column readout channel for a capsule-endoscope image sensor in IHP SG13G2. It samples a pixel's signal and reset levels onto bottom-plate sampled cap_cmim capacitors, forms their doubled difference in a pseudo-differential switched-capacitor DTS amplifier (folded cascode with a class-AB output), and settles it onto a shared 1.5 pF bus as D1, then its own offset as D2. The pixel value is D1 - D2.

```
 pixel 2T --COL--+- colbias (hv cascode mirror + PRE)
                 +- SHS - TS -|CS|- BS/BSP - P -+- folded cascode - class AB (EN) - BUS
                 +- SHR - TR -|CR|- BR/BRN - N -+   CF to BUS, CFP to VREF, CTN, CTP
 sequencer (SystemVerilog, d_cosim) -> lv switches, hv switches through level shifters
```

## Results at typical (schematic)

| figure | value | run |
|---|---|---|
| gain, whole channel ramp | 1.987 V/V | `signoff sim signoff/channel.toml ramp --corner typ` |
| power | 265 uW | same run |
| phase margin | 72.9 deg | loop bench at typ |
| D1 settling, 400 mV | 43.3 ns | settle bench at typ |
| bus capacitance | 1.51 pF | settle bench at typ |
| supply step shift | 0.07 mV | supply bench at typ |
| test-mode gain error | 0.15 % | testmode bench at typ |
| PSRR at 100 kHz | 38.7 dB | psrr bench at typ |
| offset after subtraction, 20 seeds | 0.39 mV at most | offset bench at typ |

Every other row and every other corner is listed with its reason in signoff/pending.

## Use

The project needs `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS is signed off.

    make read    # sets up and runs the whole-channel ramp read at typical (D1, D2, gain)
    make test    # sets up and passes the tests
