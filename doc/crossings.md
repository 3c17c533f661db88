# Crossings of the specification's ranges

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, with `make crossings`. The corners are in signoff/long/crossings.toml and add to the locked ones. The figures below are from the run of commit f7d8b85 on 2026-12-24, on the extracted core, with the column, sampler and level shifters from their schematics. The noise bench runs at 70 C at every corner, as its row asks.

| corner | process | VDD | temperature | passives | VDDPIX, VGH |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | wcs | 3.0 V, 3.0 V |
| fast_hot_low | ff | 1.08 V | 70 C | bcs | 3.0 V, 3.0 V |
| slow_bcs | ss | 1.08 V | 70 C | bcs | 3.0 V, 3.0 V |
| fast_wcs | ff | 1.32 V | 0 C | wcs | 3.6 V, 3.3 V |

## Results

| bench and figure | limit | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| colbias headroom_mv | at least 100 | 414 | 635 | 427 | 860 |
| loop pm_deg | at least 60 | 80.3 | 82.9 | 76.2 | 93.5 |
| psrr psrr_db (stretch) | at least 45 | 44.9 | 45.2 | 43.9 | 48.9 |
| settle d1_ns | at most 50 | 42.0 | 38.4 | 34.6 | 46.8 |
| settle bus_pf | | 1.58 | 1.41 | 1.43 | 1.55 |
| noise input_uv at 70 C | at most 300 | 311 | 345 | 342 | 321 |

Every block keeps working at every crossing, and the rows that hold at the four sign-off corners hold at the crossings too. Settling is slowest at fast_wcs (46.8 ns), where the fast output stage rings 163 mV after the step at 0 C with the wcs capacitors, against 41.7 ns at fast_hot (single settle run of c806e0c, the same core). Noise misses at every crossing as it does at every sign-off corner, worst at fast_hot_low (345 uV), and stays on the pending list. The PSRR stretch row, which gates nothing, misses at slow_cold and slow_bcs (44.9 and 43.9 dB). No crossing became a row of its own, because none broke a block or missed a row that the sign-off corners meet.

The table's first version, run on the schematic netlists before the core was drawn, read settling 29.8 to 40.9 ns and noise 307 to 347 uV. A run on the circuit of ef481eb with 2u/0.45u transfer switches, from a commit lost with the machine that made it, read settling 32.7 to 45.0 ns, margin 72.6 to 90.0 degrees and noise 304 to 337 uV.

## INL at fast_hot_low

The whole-channel benches take their unit photocharge from the corner's VDD (tb/rig.inc), so at fast_hot_low, fast transistors at 1.08 V, the reads get the slow corners' larger charge. `make crossings` therefore also runs the inl bench there. In the run of f7d8b85 the reads span D1 = 0.112 V to 1.016 V, past the 0.15 V to 0.93 V range at both ends, with INL 0.116 % FS and gain 1.992. The range is covered there, and the stimulus stays keyed on VDD.
