# Crossings of the specification's ranges

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, with `make crossings` on 2026-12-23. The corners are in signoff/long/crossings.toml and add to the locked ones. Every figure in the table is from the schematic netlists, run before the channel was moved onto the drawn core's extraction; the crossings were not run again on the extracted core. The noise bench runs at 70 C at every corner, as its row asks.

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
| loop pm_deg | at least 60 | 76.1 | 78.5 | 72.0 | 88.7 |
| psrr psrr_db (stretch) | at least 45 | 46.2 | 46.3 | 45.1 | 50.2 |
| settle d1_ns | at most 50 | 36.2 | 33.7 | 29.8 | 40.9 |
| settle bus_pf | | 1.59 | 1.41 | 1.43 | 1.55 |
| noise input_uv at 70 C | at most 300 | 314 | 340 | 347 | 307 |

Every block keeps working at every crossing. The rows that hold at the four sign-off corners hold at the crossings too. Noise misses at every crossing as it does at every sign-off corner. It is worst at slow_bcs (347 uV), where the capacitors are 10 % low, so every kT/C term rises (sampling 100 uV each, D1 reset 140 uV, D2 reset 195 uV), and where the slow input pair adds 147 uV of the amplifier's 206 uV. That row stays on the pending list with the others. No crossing became a row of its own, because none broke a block or missed a row that the sign-off corners meet.

The loop and PSRR rows above were run after the D1 bench's DC paths were changed to hold the output at VREF. The first crossing run, with the output held at 0.5 to 0.7 V, read margins of 74.4 to 90.6 degrees.

## INL at fast_hot_low

The whole-channel benches take their unit photocharge from the corner's VDD (tb/rig.inc), so at fast_hot_low, fast transistors at 1.08 V, the reads get the slow corners' larger charge. `make crossings` now also runs the inl bench there. In its first run (`signoff sim signoff/long/crossings.toml inl --corner fast_hot_low`, 2026-12-23, extracted core before the bus and island changes of failures.md) the reads span D1 = 0.11 V to 1.03 V, past the 0.15 V to 0.93 V range at both ends, with INL 0.109 % FS and gain 2.025. The range is covered there; the stimulus stays keyed on VDD.

