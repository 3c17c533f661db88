Design review
=============

The plan was reviewed before design work, and a second review of the plan added R2-1. The first transistor
channel was then reviewed against its waveforms (R3-1 to R3-14), and the revised budgets once more (R4-1 to R4-5).
The whole channel on the extracted core was reviewed as at a design review (R5-1 to R5-14), and the plan's revised
noise and offset budgets once more (R6-1 to R6-5). The table keeps each finding with its failing case, its fix,
the test or run that covers it, and the result measured so far. Every channel bench simulates the extracted
netlist of the drawn core (Magic, capacitance only) with the other blocks from their schematics.

The results of R5-1 to R6-5 are from the whole sign-off run in the clean-clone ``.ci/run`` of 2026-12-23 on
commit a3b1f7e (28.2 minutes on 8 cores), except where a result names a single-bench run. The rows before them
keep the results of the clean-clone CI run of 95a31bc, made before the test capacitors were shorted onto the
islands, the pair went to 40 um and the islands were redrawn as mirror images; where the newer rows measure the
same thing again (noise in R5-1, the test mode and feedback factor in R5-4, the switch term in R5-5, the island
balance and offset in R5-6, settling in R5-7), the newer figure holds. The crossings (doc/crossings.md) and the
long-wait read (doc/long_runs.md) were run on the schematic before the core was drawn into the channel, and the
200 seeds on an earlier core. Where a result says 'not run', no run was made.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 18 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result so far
   * - DR-1
     - 255 idle channels on one bus (idle output pair and Ahuja Cc tied to it) give 3 to 255 pF against 1.5 pF
     - blocking
     - 32-channel buses, Cc off the bus through an hv switch when EN is low, idle load at most 15 fF
     - settle bench prints bus_pf; loop and settle with 31 idle channels as scaled devices
     - bus 1.49 pF at typ, 1.39 to 1.59 pF at the other corners (settle bench, extracted core); an idle channel puts 42 fF on the bus, 21 fF of devices and 21 fF of its drawn BUS wiring, against the plan's 15 fF, so the next-stage capacitor left in the bus model is 83 fF
   * - DR-2
     - turn-off charge of SHS, SHR and XBAR on the tied tops enters D1 only, 2.4 to 5 mV
     - blocking
     - pseudo-differential islands, CS to P and CR to N, CF matched by CFP and CTN by CTP
     - offset bench at 20 seeds; mismatch off at four corners under 0.3 mV
     - 20 seeds at typ 1.15 mV at worst (seed 2); 200 seeds -0.37 mV mean, 0.51 mV standard deviation, one seed (86) at 1.57 mV; without mismatch 0.08 to 0.56 mV over the four corners on the extracted core (typ worst), above this test's 0.3 mV target at typ but inside the 1.5 mV row
   * - DR-3
     - the D2 replay imprinted the offset or read 1.09 (VR - VS); an over-range pixel folded back to dark
     - blocking
     - D2 resets both islands with the tops tied and the bottoms connected, loop closed as in D1
     - offset bench; ramp bench with one over-range pixel at slow_cold and fast_hot, monotonic
     - over-range pixel (column 628 to 734 mV below its reset level) reads monotonic at all four corners
   * - DR-4
     - test charge drove the output below 0.15 V, tied tops did not short the inputs, gain relation off by two
     - blocking
     - inputs shorted by XBAR, BS and BR open at one instant, test charge on P, TST a transmission gate
     - testmode bench at slow_cold and fast_hot with D_test inside 0.15 V to VDD - 0.15 V
     - gain error 0.13 % at typ, 0.26 % at slow_cold, 0.30 % at slow_hot, 0.50 % at fast_hot on the extracted core; D_test 0.30 to 0.32 V
   * - DR-5
     - the summing node floated up to 51 us before the last column's D1, leaking 1 to 13 fC at fast_hot
     - major
     - island step a column ahead, samples wait as bottom-plate charge
     - a read in the last slot of a 32-channel bus at fast_hot (make target)
     - make longwait on the extracted core (doc/long_runs.md): the last slot reads 1.2 mV low at the output for a bright and for a dark pixel, so it is an offset of the last columns, not a loss of signal; the held charge does not move over the wait and the cause is open (schematic run: +0.20 mV)
   * - DR-6
     - CT left out of the summing node: feedback factor 0.227, not 0.27
     - major
     - CTN and CTP counted on both islands, budgets redone
     - loop bench prints the feedback factor; noise bench at 70 C
     - feedback factor 0.195 to 0.212 over the corners on the extracted core (loop bench at 1 MHz, with the island wiring); noise 319 uV at the slow corners to 344 uV at fast_hot, both at 70 C (missed, pending)
   * - DR-7
     - a 100 uA first stage gave D1 about 61 ns at slow_hot
     - major
     - first stage about 200 uA, at least 20 uA a folded branch
     - settle bench at slow_hot prints the slewing interval
     - first stage 400 uA; the bus slews for 7 to 20 ns (slow_hot longest, about 23 V/us from the Ahuja branch current into Cc); D1 35.0 to 39.5 ns on the extracted core, fast_hot worst
   * - DR-8
     - column headroom at slow_cold overstated by about 0.2 V
     - major
     - low-voltage cascode mirror at 0.08 V Vdsat, follower at 2 uA, FD from pixel2t
     - colbias bench at slow_cold with the soft reset
     - 414 mV at slow_cold (column at reset 1.04 V, mirror limit 0.28 V at a 1 % drop), 746 mV at typ; the soft reset is RESET at VGH through the level shifter
   * - DR-9
     - hv gates saw 3.6 V at fast_hot, over the 3.3 V rating
     - major
     - VGH rail at min(VDDPIX, 3.3 V), hv NMOS L of 0.6 um or more, hv PMOS 0.5 um
     - ramp bench at fast_hot prints the largest hv gate voltage
     - 3.33 V at typ and fast_hot, 3.03 V at the slow corners (printed, no row)
   * - DR-10
     - the class-AB core cannot fit 1.08 V at slow_cold with short-channel thresholds
     - major
     - output pair at L of 1 um, floating pair in weak inversion
     - loop bench at slow_cold prints quiescent current and phase margin
     - 556 uA and 80.5 deg at typ, 514 uA and 73.2 deg at slow_cold, 596 uA at fast_hot (extracted core)
   * - R2-1
     - the D2 reset freezes charge on CS and CR in series between P and N as well, kT x 1850 fF, 187 uV, and the sum misses 300 uV
     - major
     - the noise bench takes the released islands' differential capacitance from an AC probe, so CS and CR in series are counted; unit 150 fF
     - noise bench at 70 C
     - D2 reset term 188 uV at typ on the extracted core (island differential capacitance 687 fF in D2, 351 fF in D1); total 332 uV at typ (missed, pending)
   * - R3-1
     - noise 501 uV at 70 C (typ), 503 uV at fast_hot; amplifier term 420 uV, 41 % of the bus noise from the undecoupled VBCN line, sinks with more gm than the pair, loads in triode, noise bandwidth 90 MHz for a 39 MHz loop
     - blocking
     - amplifier redesigned to the revised budget: bias lines decoupled, sinks and loads saturated at low gm/Id, Cc near 3 pF with gm1 to match, XBAR five times wider, CT trimmed, column mirror quieter
     - noise bench at every corner, 70 C, with the amplifier's share by group
     - noise 332 uV at typ and 344 uV at fast_hot (70 C) on the extracted core, down from 501 and 503 uV, still missed and pending. At typ the kT/C terms are 92, 92, 134 and 188 uV and the amplifier over both slots 200 uV (input pair 144, sinks and tail 87, loads and cascodes 70, switches 63, bias 26, output 26, rest 37 uV). Four designs were tried (see failures.md)
   * - R3-2
     - 0.13 V across the input pair at fast_hot: test gain 1.8 % high, offset after subtraction 1.23 mV with no mismatch
     - major
     - tail widened, VCM raised to about 0.12 V, island resets that settle at slow_cold
     - testmode and offset_corners at every corner
     - 0.4 V across the input pair at fast_hot with VCM at 0.12 V; on the extracted core the test-mode gain error is 0.13 to 0.50 % (fast_hot worst) and the offset without mismatch 0.08 to 0.56 mV (typ worst)
   * - R3-3
     - the offset row ran its 20 seeds at typ only, so the fast_hot offset was never judged
     - major
     - locked row offset_corners, the same figure at every corner with no mismatch
     - offset_corners row
     - offset_corners met at every corner on the extracted core, 0.56 mV at worst (typ); 20 seeds at typ 1.15 mV at worst; over 200 seeds one of 200 lies at 1.57 mV (doc/long_runs.md)
   * - R3-4
     - D1V and D2V fell on the same clock edge as EN, and the bus dropped 37 mV within 1 ns of EN falling
     - major
     - the bus is strobed while EN is still on, EN falls at least half a tick later, and the next channel's EN rises after this one has fallen
     - the reads print the strobe-to-EN interval at every corner
     - EN and SB open on the falling clock edge half a tick after the strobe; strobe_to_en_ns reads 5.03 to 5.05 ns in every read bench at every corner (5.00 ns in inl, which runs with a 1 ns step limit)
   * - R3-5
     - D1 settling (43 ns) set by the enable kick on VBFP, not by the loop
     - major
     - EN parks only the output gates, or the floating-pair bias is stiff
     - settle prints overshoot and ringing; settling and the stretch row at every corner
     - EN parks only the output gates behind pass gates and the floating pair stays biased; on the extracted core D1 settles in 35.0 to 39.5 ns (fast_hot worst): slewing, one ring of about 50 mV that is gone by 22 ns, then the loop's own time constant of about 6 ns; the stretch row misses 30 ns and gates nothing
   * - R3-6
     - the margin formula never used the low-frequency phase, so an inverted loop inside 120 degrees passed; the planted fault was caught by accident
     - major
     - negative feedback required at low frequency, margin from the unwrapped phase
     - tests on known loops (healthy, inverted, 45 degrees); the fault still fails phase_margin
     - margin from measure/loop.py with tests on healthy, inverted and 45-degree loops; the return ratio of the drawn core is solved in measure/loop.py from three injections, with tests on a known loop; the planted fault, drawn into both the schematic and the layout, fails phase_margin
   * - R3-7
     - the supply step landed 12 ns before BR opened, stepped only the analog supply, and took VDD to 1.35 V at fast_hot
     - major
     - the whole 1.2 V supply steps 20 ns before the reset sample, the interval is printed, and the step goes down at fast_hot
     - supply bench at every corner
     - the analog and driver supplies step together; the step leads BR by 19.95 to 20.01 ns and goes down at fast_hot (1.32 to 1.29 V); shift 0.035 to 0.088 mV on the extracted core (slow_hot worst)
   * - R3-8
     - PSRR was referred to the channel input (gain 2)
     - minor
     - PSRR referred to the amplifier's differential input
     - psrr bench
     - PSRR as A_dm / A_vdd of the drawn core with its whole VDD driven, 45.1 to 47.9 dB (slow_hot worst)
   * - R3-9
     - inl, offset, supply, testmode and settle drove COL from a source through 10 kOhm, so the kick-back of SHS, SHR and XBAR was missing
     - major
     - every whole-channel bench drives the column through the pixel column, idle FD level from a run
     - the benches themselves
     - inl, offset, supply, testmode, settle and ramp drive the column through spice/column.spice, with the idle FD level from the fast_hot colbias run (0.90 V)
   * - R3-10
     - the column bench took the mirror limit at a 5 % current drop, with the cascode already in triode
     - minor
     - a 1 % drop
     - colbias at every corner
     - the limit is a 1 % drop, 0.28 to 0.31 V; headroom 414 mV at slow_cold, 746 mV at typ
   * - R3-11
     - the bus model's idle SB was 2 um against 4 um, its wire fitted to 1.5 pF, and power left out the drivers' supply
     - minor
     - idle devices at their real sizes, wire from its length, power from every supply
     - settle prints bus_pf; ramp power
     - idle output pair, SB and Cc switch at their real sizes, their drawn BUS wiring (21 fF a channel) from the extraction, wire 60 fF from 300 um of metal, next stage 83 fF; bus 1.49 pF at typ, 1.39 to 1.59 pF elsewhere; power 661 uW at typ from every supply
   * - R3-12
     - measurement tests that a constant function passes; no test of the measures computed inside the decks
     - major
     - known answers tight enough to catch a factor of 2 or a swapped sign, worst points in both orders, garbled input fails; deck measures moved to measure/
     - make test
     - 143 tests pass (make test), with the plot, flow report and model readers added; loop, PSRR, column, power, bus and noise measures in measure/, with the noise sum and its breakdown by group moved out of the deck into measure/noise.py (known kT/C terms, group sums, garbled and missing records)
   * - R3-13
     - DR-5 named a make target that did not exist, the crossings were not run, DR-9 read 3.33 V with no row
     - major
     - make targets for the long-wait read and the crossings, with recorded results
     - make longwait, make crossings
     - make crossings and make longwait exist; crossings recorded in doc/crossings.md on the schematic and the long-wait read in doc/long_runs.md on the schematic and on the extracted core (a 1.2 mV offset in the last slot at fast_hot, cause open); make mismatch ran its 200 seeds on the extracted core (doc/long_runs.md, one seed past 1.5 mV); the largest hv gate reads 3.33 V at typ and fast_hot and is printed, with no row
   * - R3-14
     - the over-range pixel read 344.6 mV at slow_hot, inside the 0.35 V swing
     - minor
     - an over-range pixel well past the swing at every corner, its input printed
     - ramp at every corner
     - 20 units of charge take the column 614 to 720 mV down (slow_cold lowest), and the ramp reads monotonic at every corner on the extracted core
   * - R4-1
     - with CS at 500 fF the D2 reset cannot go below 169 uV, and the total at fast_hot is 321 uV
     - blocking
     - CS at 600 fF, CT at half a unit or in test mode only, island parasitic trimmed
     - noise bench at every corner, 70 C
     - CS and CR at 600 fF, CT a whole unit (half a unit moved the test gain by 0.95 %), the island wiring now from the extraction; noise still 319 to 344 uV, missed
   * - R4-2
     - the XBAR switch's noise (about 133 uV a slot) lies outside nf kT / (beta Cc)
     - blocking
     - XBAR about five times wider, XBAR and SB budgeted as a term of their own
     - noise bench prints the switches' share
     - XBAR 5 um; the switches' share of the slot noise is 63 uV at typ on the extracted core
   * - R4-3
     - 0.2 V across the pair at fast_hot with VCM at 0.05 V forces the sinks to a gm/Id near 14
     - major
     - tail widened, VCM about 0.12 V, sinks at a gm/Id near 8
     - testmode and offset_corners at every corner
     - sinks at a gm/Id near 10, saturated by 13 mV at slow_cold; test_mode and offset_corners met at every corner
   * - R4-4
     - a 3 mS input pair puts about 150 fF of gate on each island and beta falls to 0.21
     - major
     - pair at gm/Id 15 to 20, budgets at beta 0.21
     - loop bench prints beta; noise bench
     - pair 70u/0.13u at gm/Id 16; beta 0.195 to 0.212 on the extracted core
   * - R4-5
     - the operation table never opened SB after D2, which would leave CF of every idle channel on the bus
     - blocking
     - SB and EN open after the D2 strobe, and the next channel's EN rises after this one has fallen
     - settle prints bus_pf; the sequencer bench checks that one EN at most is on
     - SB and EN open after the D2 strobe and the next EN rises half a tick after this one falls; bus 1.49 pF at typ; the sequencer bench asserts one EN at most on every half cycle and a half tick between one EN's fall and the next one's rise (logic.failures 0)
   * - R5-1
     - noise 332 uV (typ) and 344 uV (fast_hot): kT/C 97, 97, 143 and 198 uV at fast_hot (280 uV together) and the amplifier over both slots 200 uV
     - blocking
     - meet the revised budget (277 uV at typ, at most 290 uV at every corner): CT shorted onto the islands in normal rows (R5-4), the weighting for the strobe gap (R5-3), pair 40u/0.13u, XBAR 12u; the noise bench's operating point mended (doc/failures.md)
     - noise bench, every corner, 70 C
     - not met: 317.8 uV at typ, 298.2 uV at slow_cold and slow_hot, 338.6 uV at fast_hot; at fast_hot CS 97.3, CR 97.3, D1 reset 115.4, D2 reset 179.9 (257 uV of kT/C) and the amplifier over both slots 223.6 uV (pair 155.0, sinks 102.3, loads 86.7, switches 69.3, output 30.9, bias 27.2, rest 38.5); four amplifier attempts recorded in doc/failures.md, the row stays in signoff/pending with the analysis
   * - R5-2
     - the slot state's bus density falls from 58 nV/rtHz at 1 MHz to a floor near 18 nV/rtHz that holds to about 150 MHz; 56 % of the power above 50 MHz, pair flicker 18 %
     - blocking
     - a pair of longer L, a noise path no wider than the loop; ``make density`` draws the density beside the closed-loop response; the model's amplifier term within 10 % of the bench
     - noise bench; ``make density``; model bench
     - density at fast_hot 65.7 nV/rtHz at 1 MHz, 29.6 at 10 MHz, 23.3 at 100 MHz (doc/noise_density.png; the failing case's figures were read before the noise bench's operating point was mended, doc/failures.md); the floor still holds to 150 MHz, where the charge-to-bus response peaks, because the Ahuja Cc carries the first stage's noise to the bus above the loop's crossover; longer pairs (0.2 and 0.26 um) left the sum within 1 % and lowered the crossover, and the isolation resistor that narrowed the band cost phase margin (doc/failures.md), so the band is not narrowed; within 10 %: the model bench's amplifier over both slots at 70 C reads 223.9 uV at fast_hot against the noise bench's 223.6 uV, and 2 % to 3 % high at typ and slow_cold (214.1 against 209.8, 199.6 against 193.6 uV), with a band of 43 MHz (fast_hot) to 78 MHz (typ) and a flicker share of 19 % to 26 % (the model reads its amplifier term, band and flicker from a .noise run of its own rig of the same transfer state, weighted as the bench weights it, so the agreement checks the rig and the weighting, not an independent estimate)
   * - R5-3
     - the amplifier's noise in D1 and D2 counted as independent, though the strobes are 140 ns apart
     - major
     - devices biased between the strobes weighted by 4 sin^2(pi f dt), the others and the kT/C terms independent; tested on a known density
     - noise bench (``--strobe-gap 140e-9``, the D1V to D2V spacing that the sequencer bench asserts); make test
     - weighted: the amplifier over both slots 223.6 uV against 231.0 uV counted independent at fast_hot (338.6 against 343.4 uV in all); tests/test_noise.py checks the weighting on a white density (by hand and as independent), a 1/f^2 density below 1/dt, narrow bands at 1/dt (cancelled) and 1/(2 dt) (doubled), a switch density left independent and a gap that is not positive (make test passes)
   * - R5-4
     - CTN and CTP, a whole unit each, sat on the islands in normal rows: 150 fF on each island, in both reset terms and in beta
     - major
     - each test capacitor shorted to its island in normal rows (MTSHP, MTSHN); only test rows (TROW) put VCM and VTST on its outer plates
     - noise (D1 and D2 terms); testmode at every corner
     - D1 and D2 resets at fast_hot 115.4 and 179.9 uV (from 143 and 198); feedback factor 0.253 to 0.270 (from 0.195 to 0.212); test-mode error 0.33 % at typ, 0.23 % at slow_cold, 0.20 % at slow_hot and 0.75 % at fast_hot; on the first drawing of TROW the test-mode error read 6.4 % at fast_hot from T's wiring beside P, fixed by shields and a row of its own for MBSP (doc/failures.md)
   * - R5-5
     - sinks, loads and the transfer switches give 138 uV over both slots
     - major
     - sinks degenerated or at a lower gm/Id within the fold-node headroom, the switch term down through XBAR, bias lines quiet
     - noise by group; headroom, test mode, offset rows
     - not met: at fast_hot sinks 102.3, loads 86.7, switches 69.3, bias 27.2 uV; XBAR went to 12 um; sinks with twice the fold current left the folding nodes at 0.16 V at slow_cold and D1 unsettled (doc/failures.md), so the sinks stay at gm/Id near 10 with no degeneration
   * - R5-6
     - the islands balanced only through CBAL, a 9 fF trim; offset without mismatch 0.08 to 0.56 mV over the corners
     - major
     - islands drawn as mirror images (spines in a shielded corridor on the axis, mirrored track order and rows), CBAL removed
     - offset_corners under 0.3 mV at every corner; the core bench prints both islands' capacitance (difference under 2 fF)
     - CBAL is gone; the islands differ by 0.40 to 0.44 fF over the corners (core bench of dts_core.toml); offset without mismatch 0.338 mV at typ, 0.242 at fast_hot, 0.033 at slow_cold, 0.006 at slow_hot: under 0.3 mV except at typ, where it is 13 % over this target (the row's limit is 1.5 mV); the residual changes sign between typ and fast_hot, so it is not the islands' balance, which would keep its sign
   * - R5-7
     - settling 39.5 ns at fast_hot with a slow tail (0.88 mV at 35 ns, 0.40 at 40, 0.16 at 50 ns) decaying with 12 to 19 ns, a doublet that the loop bench does not show
     - major
     - find the doublet and take it out; under 50 ns, the stretch row if the amplifier allows
     - settle at every corner prints the ring and the error at 30, 40 and 50 ns
     - D1 34.6 ns (slow_hot) to 37.9 ns (fast_hot), met; stretch (30 ns) missed; at fast_hot the ring is 55.3 mV and the error -1.54, -0.31 and -0.14 mV at 30, 40 and 50 ns. The doublet was found: slewing kicks VBP, VBN, VBCN and the load gate LEFT, which recover through their 0.1 MOhm filters (40 to 80 ns); at slow_cold the bus sits 0.19 mV above its final value at 50 ns. Filters about 15 times lower in resistance made it worse (74 to 88 ns, doc/failures.md), so it is not taken out
   * - R5-8
     - the datasheet's plots came from another run than its tables
     - minor
     - plots and tables from one run, named on each
     - make plots and make density from the final CI run
     - every plot and table of the datasheet comes from the clean-clone CI run of a3b1f7e (plots by make plots and make density from its run folders)
   * - R5-9
     - the offset rows judge only the first slot of a two-column bus; the last slot of a 32-channel bus reads 1.2 mV more at fast_hot
     - major
     - find the cause of the last slot's loss and fix it; the offset rows judge the worst slot, or every slot is shown alike within 0.1 mV
     - ``make longwait`` (first against last slot, dark pixel at every corner, bright at fast_hot, the array on the references); runs in doc/long_runs.md
     - two causes. First, BSP and BRN (thin oxide) leaked each waiting bottom plate into its island held at VCM; holding the clock for the wait moved the dark read by -0.365 mV, and by -0.021 mV with leak-free transfer switches; they are thick-oxide switches now and the held clock moves the read by -0.024 mV. Second, the rest (-0.181 mV at typ, -0.332 mV at fast_hot for a dark pixel) was not the slot: the deck's first slot follows a large read and its last a dark one, and TR, floating through the signal phase at the previous read's crossbar level, put that level into SP's charge through 0.49 fF of wiring (two dark reads in one slot after a large and after a dark read: -0.356 mV; -0.091 mV without that capacitance in the extraction; 9 uV with SHR closed through the signal phase). SHR now follows SHS through the signal phase. ``make longwait`` on f7d8b85 reads the last slot against the first at +0.001 (typ), +0.007 (slow_cold), -0.029 (slow_hot) and -0.039 mV (fast_hot) for a dark pixel and -0.093 mV for a bright one at fast_hot: every slot alike within 0.1 mV, so the offset rows hold for the whole bus; met. The waveforms behind it: the held tops, bottoms and islands at both strobes in doc/long_runs.md
   * - R5-10
     - 200 seeds at typ: mean -0.37 mV, deviation 0.51 mV, one seed at 1.57 mV
     - major
     - trace the spread to its devices and reduce its largest part
     - seeds 86, 8 (9fed5e2) and 1, 20, 10 (a15bc56, a commit lost with the machine that made it) decomposed by device group in scratch runs outside the project, with a copy of the kit's models in which a group's draws are kept but scaled to nothing, because the kit's mm_ok=0 skips a draw and moves every later one; sensitivities of BSP and BRN to length and threshold; ``make mismatch``; the 1u/0.45u switch over 20 seeds at typ (c806e0c); ``make mismatch`` on f7d8b85 at typ and fast_hot
     - with BSP and BRN at 1u/0.45u, half the channel charge of the 2u switches, the offset deviation fell from 0.342 mV (150 seeds at typ on the 2u switches, lost commit) to 0.248 mV at typ and 0.277 mV at fast_hot; ``make mismatch`` on f7d8b85 (200 seeds at typ, 200 at fast_hot): mean -0.282 and +0.263 mV, deviation 0.248 and 0.277 mV, range -0.948 to +0.520 mV and -0.377 to +1.405 mV, mean plus four deviations 1.276 and 1.371 mV. What is left: about 1.7 % (typ) and -0.0 % (fast_hot) of the amplifier's own offset stays in D1 - D2 (0.108 and 0.003 mV of deviation), the residual follows the gain (correlation 0.47 and 0.45; 0.053 and 0.126 mV), and 0.202 and 0.248 mV is not split further (doc/long_runs.md); every seed holds 1.5 mV and the mean plus four deviations lies inside it at both corners; met
   * - R5-11
     - the idle channels' BUS wiring (651 fF) in spice/busload.spice is copied by hand from one extraction
     - minor
     - bus load from the extraction
     - ``make buswire`` writes spice/busload_wire.spice from Magic's extraction of the drawn core; tests/test_bus_wiring.py extracts the core again and fails past 5 %
     - BUS carries 21.00 fF a core (6.64 fF to VSS, 14.36 fF to other nets), 651 fF for the 31 idle channels, as in the sign-off extraction
   * - R5-12
     - crossings and the long wait ran on the schematic, not on the extracted core
     - major
     - both on the extracted core
     - ``make crossings``, ``make longwait`` and ``make references`` on commit f7d8b85
     - crossings in doc/crossings.md: every row that the sign-off corners meet holds at the four crossings (settling 34.6 to 46.8 ns, margin 76.2 to 93.5 deg, headroom 414 mV and more, INL 0.116 % FS at fast_hot_low); noise misses at each (311 to 345 uV); long wait as under R5-9, every slot within 0.1 mV of the first; references in doc/long_runs.md; met
   * - R5-13
     - tb/model_core.inc rebuilds the noise bench's switch rig, and model/netlist.py walks subcircuits as measure/noise.py does
     - minor
     - one rig and one netlist walk
     - tb/static_channel.inc serves the noise bench and the model's decks, measure/netlist.py both scripts; noise bench and model bench run before and after
     - in single-bench runs before and after, the noise bench's figures at fast_hot and slow_cold (input 338.55 and 298.16 uV) moved by 3.3e-6 at most, and the model's at typ by 2e-6, except the amplifier gain from the DC sweep's slope (10024.7 to 10023.3) and the finite-gain error that follows from it (1.3e-4)
   * - R5-14
     - 256 channels draw 169 mW with every amplifier on, though 8 drive a bus at a time
     - major
     - power modes
     - open
     - open (power-modes issue)
   * - R6-1
     - shorting CT lets each island swing about 27 % further; sink degeneration needs fold-node voltage; a wider SB loads the bus 31 times
     - major
     - each change's headroom and bus cost checked before its noise counts; the input range shown at slow_cold at full scale
     - inl at slow_cold at full scale; settle prints bus_pf; the model prints island P's swing at full scale
     - inl at slow_cold 0.039 % FS from D1 0.115 V to 0.93 V, met; the model's island swing at full scale 189 to 201 mV, island P at 0.31 to 0.32 V; SB unchanged, bus 1.39 to 1.59 pF (settle bench); sink degeneration not made
   * - R6-2
     - mean 0.3 mV and deviation 0.4 mV leave about one chance in four that one of 200 seeds misses; seed 86 at 3.8 deviations
     - major
     - mean and deviation under 0.3 mV; seed 86 traced
     - seed 86 and seed 8 decomposed by group; ``make mismatch``
     - seed 86 reads -1.32 mV on 9fed5e2, of which -0.90 mV was BSP and BRN's turn-on charge from their length mismatch (-6.2 nm), +0.23 the sinks and -0.09 each the cascodes and capacitors; the transfer switches are 1u/0.45u now. ``make mismatch`` on f7d8b85 (200 seeds at typ, 200 at fast_hot): mean -0.282 and +0.263 mV, deviation 0.248 and 0.277 mV, range -0.948 to +0.520 mV and -0.377 to +1.405 mV, mean plus four deviations 1.276 and 1.371 mV; seed 22 (+0.520 and +1.405 mV) and seed 23 (-0.477 and +0.711 mV) move most between the corners, and their devices were not found; every seed holds 1.5 mV and the mean plus four deviations lies inside it at both corners; met
   * - R6-3
     - the gated power left out the column mirror and the switch drivers
     - minor
     - mirror only through pre-discharge and sampling
     - open
     - open (power-modes issue)
   * - R6-4
     - a row has no idle slot, so waking amplifiers load VCM while every column samples; a sleep between strobes enters D1 - D2
     - blocking
     - wake in the previous row's read part, edges just after a strobe, references loaded as 256 channels load them
     - open
     - open (power-modes issue)
   * - R6-5
     - a fallback to larger sampling capacitors leaves the specification's capacitors near 500 fF, where the kT/C part alone is about 312 uV
     - major
     - CS stays at 600 fF; after three recorded attempts the row is printed as unmet with its best figure and the analysis
     - noise bench; signoff/pending
     - CS and CR at 600 fF; noise pending with its best figure (338.6 uV at fast_hot) and the analysis
   * - R7-1
     - D1 50.4 ns at ff, 1.32 V, 70 C, wcs passives
     - minor
     - Cc 3.5 to 3.0 pF, as the tail's time constant scales with Cc
     - crossings fast_wcs_hot, fast_wcs_hot_low
     - 42.7 and 39.3 ns, met (``make crossings``)

Found on the extracted core
---------------------------

Moving the channel onto the drawn core's extraction found two faults that the schematic could not show. Both are
in failures.md.

- The idle channels. Each channel's BUS net carried 36 fF of drawn wiring, which the bus model's 31 idle channels
  did not have; with 21 fF of idle devices that is 57 fF a channel, so 32 drawn channels could not make a 1.5 pF
  bus. BUS now takes the spine next to the core and the hv row sits between the output rows (21 fF), and the bus
  model carries the idle channels' wiring. An idle channel puts 42 fF on the bus against the plan's 15 fF, and the
  next stage is left 83 fF of the 1.5 pF.
- The islands. Island N carried about 15 fF more wiring to quiet nets than island P. With k the ratio of N's to P's
  capacitance, a read goes as (k + 1) / 2 and a test read, whose charge enters P alone, as k, and the same
  imbalance turns the islands' common-mode reset charge into offset. The test-mode error read 1.84 % at fast_hot
  and the offset without mismatch 1.03 mV. A cap_cmim from P to VSS (CBAL) balances them. At 3 um (about 14 fF)
  the test gain at fast_hot came right (0.05 %), but the offset at typ read 0.95 mV and the 20 seeds 1.70 mV at
  worst (local sign-off run); at 2.4 um (about 9 fF) the offset without mismatch is 0.08 to 0.56 mV and the
  test-mode error 0.13 to 0.50 % over the four corners (single-bench runs). The balance was a trim of the drawn
  wiring. The islands are now drawn as mirror images and CBAL is gone (R5-6): they differ by 0.40 to 0.44 fF.
- The test charge (R5-4). The first drawing of the TROW devices ran T's spine and lines beside those of P and SP,
  and the test-mode error read 6.4 % at fast_hot; with T behind VSS shields it read 1.55 %, and with MBSP in a row
  of its own, so that MTSHP's two stubs no longer run 6 um side by side, 0.75 %.

What sets each met row
----------------------

Each waveform below was read at the corner where its figure is worst (extracted core; the column, sampler and
level shifters from their schematics). Settling, margin and noise were read in the run folders of the clean-clone
CI run of bd13115, which has Cc at 3.0 pF, and in the plots that ``make plots`` and ``make density`` drew from it
(doc/settling.png, doc/loop.png, doc/noise_density.png). The other rows were read in the run folders of the
clean-clone CI run of a3b1f7e, and INL in doc/transfer.png as drawn from that run; they were not read again after
the change of Cc.

- Settling (36.2 ns, slow_hot). The bus slews from 140 mV at EN at about 30 V/us and reaches 615 mV at 18 ns,
  rings by 5 mV, and closes from 1.24 mV short at 30 ns to 0.45 mV at 36 ns, entering the 0.43 mV band at
  36.2 ns. The bias lines then carry it 0.14 mV past its final value at 55 ns, from where it decays over about
  100 ns. At fast_hot (34.7 ns) slewing takes 8 ns and the bus falls back by 47 mV at 10 ns and rings at about
  160 MHz until 20 ns. The crossings are slower. At fast_wcs_hot (42.7 ns, ``make crossings`` on bd13115) the
  same ring ends 3.1 mV short at 30 ns, and the tail closes with 5.9 ns to 40 ns, a time constant that scales
  with Cc (6.8 ns with 3.5 pF), which wcs MIM lengthens. At slow_cold the bias lines' recovery holds the bus
  0.25 mV above its final value 50 to 55 ns after EN, 0.17 mV inside the 0.42 mV band; with Cc at 3.5 pF it
  stood 0.06 mV above at 50 ns and 0.18 mV at 60 ns (single settle run of cfd0c4b). A larger step, whose
  slewing kicks the bias lines harder, has less room there; that was not run.
- Phase margin (73.2 degrees, slow_cold, D1 configuration; 76.5 in the test configuration) is set by the Ahuja
  compensation, 3.0 pF on F2, against the class-AB output pole on the 1.5 pF bus: the loop crosses at 40 MHz with
  the feedback factor at 0.272, the phase lag holds near 90 degrees from 100 kHz to 10 MHz and turns down steeply
  above 30 MHz, where the loop gain shows the shelf of the Ahuja path. Among the crossings slow_bcs has the least,
  69.3 degrees.
- INL (0.092 % FS, slow_hot) is a bow over the seven reads: the lowest read (D1 0.13 V) and the highest (D1 0.93 V,
  0.15 V below VDD at 1.08 V) sit 0.080 % and 0.092 % above the fit, the middle ones up to 0.046 % below it.
- Offset without mismatch (0.389 mV, typ; single offset run of f7d8b85, not the CI run above). In the dark read D1
  (226.02 mV) is within 0.14 mV of its strobe value 29 ns after EN and within 0.03 mV at 40 ns, and D2 (195.02 mV)
  sits 4.98 mV below VREF, the amplifier's own offset times the noise gain. D1 - D2 (30.99 mV) lies 0.389 mV
  below the gain line through the brighter read (1.9985) for the dark read's 15.70 mV of input, so the residual
  is a charge difference, not settling. Over the seeds about 2 to 3 % of the amplifier's own offset (the raw
  offset D2 - VREF) stays in D1 - D2 at typ, about -0.1 to -0.16 mV of the nominal residual; the rest follows the
  capacitors (the seeds' residual tracks their gain). The residual is -0.389 mV at typ and +0.182 mV at fast_hot.
- Test mode (0.75 %, fast_hot). D_test (302.7 mV) and D2 (187.1 mV) give 115.6 mV for the 0.23 V test step; D_test
  is within 0.3 mV of its strobe value from 30 ns. The test gain reads 2.0098 against the normal 1.9949. On the
  schematic the same bench read 0.53 % at fast_hot (an earlier single run); the drawing adds T's 1.51 fF of wiring
  to P, against the 0.91 fF that a CS unit carries from its bottom plate to SP.
- Supply step (0.31 mV, slow_cold). The 30 mV step 20 ns before BR opens moves D1 by -1.10 mV and D2 by -0.81 mV,
  and the subtraction leaves -0.31 mV. Both reads still rise by 0.1 to 0.2 mV between 40 and 45 ns after EN, the
  bias lines' slow recovery, so part of what is left may be that recovery, which the step disturbs; it was not
  traced further.
- Headroom (414 mV, slow_cold) is the column at full swing against the mirror's 1 % drop at 0.28 V.
- Noise is not met (356.2 uV at fast_hot). The density at fast_hot falls as 1/f from 198 nV/rtHz at 100 kHz to
  about 34 nV/rtHz at 10 MHz, the input pair's flicker, which the 140 ns strobe gap does not cancel above a few
  MHz, and stays near 23 nV/rtHz to 150 MHz, where the charge-to-bus response peaks and then falls: above the
  loop's crossover the Ahuja Cc ties the output to F2, and the first stage's noise current reaches the bus with a
  gain near gm1/gm7 while the loop can no longer hold it. The D2 reset term (178.1 uV) and the pair (153.7 uV) are
  the largest.
- Model agreement (0.16 %, fast_hot; the model bench in the same run). The transistors read 1.9949 between inputs of
  55 and 294 mV and the model 1.9981; the model's ideal gain from the extracted capacitors is 1.9960, so most of
  the gap is the islands' parasitic account, and the finite loop gain (5,583 at fast_hot, the lowest) takes
  0.07 % off.
- Logic bench and reset test (0 failures, 0 unknowns; the same CI run). The relation with the least room is the
  hand-over of EN between columns, half a tick, which the bench asserts on every half cycle.
- Flow (0 violations, setup 0.433 ns at slow, hold 0.189 ns at fast; the same CI run). Setup is set by the
  falling-edge EN register to the EN outputs, a half-period path with a 3 ns output delay. Hold is set by the
  register that marks the first readout, which feeds back to itself.
