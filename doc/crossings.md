# Crossings of the specification's ranges

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, with `make crossings`. The corners are in signoff/long/crossings.toml and add to the locked ones, and the configuration judges each crossing against the locked rows, whose verdict each log in build/crossings prints. The figures below are from the run on the circuit of commit bd13115 on 2026-12-24, on the extracted core, with the column, sampler and level shifters from their schematics. The noise bench runs at 70 C at every corner, as its row asks, so fast_wcs and fast_wcs_hot give one noise figure.

| corner | process | VDD | temperature | passives | VDDPIX, VGH |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | wcs | 3.0 V, 3.0 V |
| fast_hot_low | ff | 1.08 V | 70 C | bcs | 3.0 V, 3.0 V |
| slow_bcs | ss | 1.08 V | 70 C | bcs | 3.0 V, 3.0 V |
| fast_wcs | ff | 1.32 V | 0 C | wcs | 3.6 V, 3.3 V |
| fast_wcs_hot | ff | 1.32 V | 70 C | wcs | 3.6 V, 3.3 V |
| fast_wcs_hot_low | ff | 1.08 V | 70 C | wcs | 3.0 V, 3.0 V |

## Results

| bench and figure | limit | slow_cold | fast_hot_low | slow_bcs | fast_wcs | fast_wcs_hot | fast_wcs_hot_low |
|---|---|---|---|---|---|---|---|
| colbias headroom_mv | at least 100 | 414 | 635 | 427 | 860 | 870 | 635 |
| loop pm_deg | at least 60 | 73.2 | 76.8 | 69.3 | 88.6 | 87.6 | 83.5 |
| psrr psrr_db (stretch) | at least 45 | 44.9 | 45.2 | 43.9 | 48.9 | 46.1 | 45.2 |
| settle d1_ns | at most 50 | 33.7 | 28.7 | 31.4 | 39.9 | 42.7 | 39.3 |
| settle bus_pf | | 1.58 | 1.41 | 1.43 | 1.55 | 1.55 | 1.56 |
| noise input_uv at 70 C | at most 300 | 318 | 352 | 350 | 326 | 326 | 321 |

Every block keeps working at every crossing, and the rows that hold at the four sign-off corners hold at the crossings too. Settling is slowest with fast transistors against wcs capacitors at 70 C (42.7 ns at fast_wcs_hot). There the bus slews from 23 mV to within 40 mV of its final value in 8 ns, falls back by 47 mV and rings at about 160 MHz until 20 ns, and then closes from 3.1 mV short at 30 ns with a time constant of 5.9 ns to 40 ns, entering the 0.39 mV band at 42.7 ns. That time constant scales with Cc, which wcs MIM raises. With Cc at 3.5 pF the same window closed with 6.8 ns and D1 took 50.4 ns, so Cc is sized at 3.0 pF for this crossing. At slow_bcs the bias lines' recovery holds the bus 0.68 mV above its final value at 30 ns, and D1 enters the band from above at 31.4 ns. The lowest phase margin is 69.3 degrees, at slow_bcs. Noise misses at every crossing as it does at every sign-off corner, worst at fast_hot_low (352 uV), and stays on the pending list. The PSRR stretch row, which gates nothing, misses at slow_cold and slow_bcs (44.9 and 43.9 dB).

## INL at fast_hot_low

The whole-channel benches take their unit photocharge from the corner's VDD (tb/rig.inc), so at fast_hot_low, fast transistors at 1.08 V, the reads get the slow corners' larger charge. `make crossings` therefore also runs the inl bench there. In the run of bd13115 the reads span D1 = 0.112 V to 1.015 V, past the 0.15 V to 0.93 V range at both ends, with INL 0.148 % FS and gain 1.992. The range is covered there, and the stimulus stays keyed on VDD.
