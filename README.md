# Column readout channel

A column readout channel for a capsule-endoscope image sensor in IHP SG13G2. It samples a pixel's signal and reset levels onto bottom-plate sampled cap_cmim capacitors, forms their doubled difference in a pseudo-differential switched-capacitor DTS amplifier (folded cascode with Ahuja compensation and a class-AB output), and settles it onto a shared 1.5 pF bus as D1, then its own offset as D2. The pixel value is D1 - D2.

```
 pixel 2T --COL--+- colbias (hv cascode mirror + PRE)
 + 255 idle rows +- SHS - TS -+                     drawn core dts_core (layout/dts_core.tcl)
                 +- SHR - TR -+--> |CS|- BS/BSP - P -+- folded cascode - class AB (EN) -+- BUS (1.5 pF,
                    XBAR ties     |CR|- BR/BRN - N -+   CF to BUS, CFP to VREF, CTN, CTP |   32 channels)
                                    (CTN, CTP shorted onto the islands except in test rows)
 sequencer (SystemVerilog, d_cosim) -> lv switches, hv switches through level shifters
```

## Results

The datasheet, doc/datasheet.md, gives every row of the specification with its limit, its worst figure, its corner, its source and the run that made it, the model's FPN and temporal-noise predictions, the sequencer's figures and the main curves. Every channel bench simulates the extracted netlist of the drawn core (Magic, capacitance only) with the column, sampler and level shifters from their schematics.

Every analog row is met at every corner except noise, which reads 318 to 356 uV against 300 uV (an estimate from .noise at 70 C, fast_hot worst) and stays in signoff/pending with its attempts and analysis, and the two stretch rows, settling (36.2 ns against 30 ns) and PSRR (43.9 dB against 45 dB), which gate nothing. D1 settles within 42.7 ns at the crossings of the ranges as well, the slowest being fast transistors against wcs capacitors at 70 C. The model matches the transistors' column gain within 0.16 % at every corner. The sequencer passes its self-checking bench and its reset test, and routes through the stock OpenROAD flow with no violation and positive setup and hold slack at the slow and fast corners. These figures are from the clean-clone CI run of bd13115, which took 32.9 minutes on 8 cores, past the 30 minutes aimed at, and the model's from single runs of its bench on the same circuit, because that run's model bench stopped on an operating point at slow_cold (doc/failures.md).

The error and noise model is described in doc/model.md, the crossings of the specification's ranges in doc/crossings.md, the long runs (long wait, 200 mismatch seeds) in doc/long_runs.md, the design review in doc/design_review.rst and the design failures in doc/failures.md.

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem, Icarus Verilog, Magic, KLayout, OpenROAD with Yosys, and OpenROAD-flow-scripts under FLOW_HOME. Only a last line of SIGNOFF PASS is signed off.

    make read       # sets up and runs the whole-channel ramp read at typical (D1, D2, gain)
    make test       # sets up and passes the tests
    make layout     # draws the core into build/dts_core.gds and doc/dts_core_layout.png
    make buswire    # the idle channels' BUS wiring from the drawn core, into spice/busload_wire.spice
    make crossings  # each block's shortest bench at the crossings of the ranges
    make longwait   # last channel of a 32-channel bus after the full wait against its first, every corner
    make references # offset with the other 255 channels of the array on VCM and VREF
    make mismatch   # offset over 200 fixed seeds at typ and fast_hot
    make logic      # sequencer testbench and reset test in Icarus
    make flow       # sequencer through the stock OpenROAD flow, timed at slow and fast
    make linearity  # model bench at every corner, then the model's transfer over the whole range
    make fpn        # model bench at every corner, then the 256-column FPN map
    make plots      # datasheet curves from the run folders of a whole sign-off run
    make density    # the noise bench's bus density beside the charge-to-bus response, from the same run
