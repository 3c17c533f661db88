Design review
=============

The plan was reviewed before design work, and a second review of the plan added R2-1. The first transistor
channel was then reviewed against its waveforms (R3-1 to R3-14), and the revised budgets once more (R4-1 to R4-5).
The table keeps each finding with its failing case, its fix, the test or run that covers it, and the result
measured so far. Every channel bench now simulates the extracted netlist of the drawn core (Magic, capacitance
only) with the other blocks from their schematics. Results are from the whole sign-off run in the clean-clone
``.ci/run`` of 2026-12-23 on commit 95a31bc (extracted core, island balance at 2.4 um), except where a result
names the local sign-off run of the same day with the balance at 3 um, and except the crossings (doc/crossings.md)
and the long-wait read (doc/long_runs.md), which were run on the schematic before the core was drawn into the
channel. Where a result says 'not run', no run was made.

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
  test-mode error 0.13 to 0.50 % over the four corners (single-bench runs). The balance is a trim of the drawn
  wiring: a symmetric island layout would make it unneeded, and that is not done.

What sets each met row
----------------------

The settling (fast_hot), supply-step (slow_hot), offset (typ) and test-mode (fast_hot) waveforms were read on
the extracted core in the run folders named above, the test-mode one with the island balance at 3 um. The
margin and INL were read on the extracted core from the loop and inl records of the clean-clone CI run of
2251a49, drawn by ``make plots`` (doc/loop.png, doc/transfer.png). The headroom account comes from the
schematic's waveforms in an earlier sign-off run, because the column is not part of the drawn core.

- Settling (39.5 ns, fast_hot; 39.3 ns in the local run the waveform was read from). The bus slews from its idle level to about 0.6 V in 9 ns, undershoots by about
  50 mV at 12 ns and rings once more by 20 ns. From about 4 mV short at 26 ns it closes with the loop's own time
  constant of about 6 ns (crossover 32 MHz, feedback factor 0.195) and enters the 0.42 mV band at 39 ns. At
  slow_hot (35.0 ns) slewing lasts longer (19.5 ns) and the ringing less. The slewing interval now reads 7 to
  20 ns (it read 1.1 ns before its measure was mended).
- Phase margin (73.2 degrees, slow_cold, test configuration) is set by the Ahuja compensation with 3.5 pF on F2
  against the output pole of the class-AB stage on the 1.5 pF bus. The loop gain falls at 20 dB a decade from
  63 dB at 10 kHz to its crossover at 32 MHz, and the phase, flat near 90 degrees of margin up to 10 MHz, drops
  steeply above 50 MHz toward the output pole near 100 MHz. The D1 and test configurations lie on one curve.
- INL (0.12 % FS, slow_hot) is a bow over the seven reads: the lowest read (D1 0.13 V, just below the row's
  0.15 V, where the output NMOS nears triode) and the highest (0.94 V) both sit 0.12 % above the fit, the middle
  reads up to 0.08 % below it.
- Offset without mismatch (0.56 mV, typ). In the dark read D1 (225.6 mV) is flat from 15 ns after EN rises and D2
  (194.5 mV) from 20 ns after EN rises again, so the residual is a charge difference, not settling. D1 and D2 both sit
  about 6 mV below VREF at typ (14 mV at fast_hot), the amplifier's own offset, and D1 - D2 takes all but 0.56 mV
  of it out. What is left is the part of the island
  charge that differs between the D1 read and the D2 reset, as the islands' balance showed: moving CBAL from
  14 fF to 9 fF moved it from -0.95 to -0.56 mV at typ.
- Test mode (0.50 %, fast_hot). The test read's D1 - D2 (115 mV for a 0.23 V test step) carries the island
  balance's share, half of k - 1, and the residual offset; the waveform settles like any small read (one ring on
  the 0.1 V step, gone by 20 ns).
- Supply step (0.088 mV, slow_hot). The 30 mV step 20 ns before BR opens moves D1 by -0.98 mV and D2 by -1.08 mV
  (the amplifier's output follows VDD through its PSRR), and the subtraction takes all but 0.1 mV of it out; the
  part left was not traced further. During slewing the stepped read differs from the quiet one by up to 36 mV,
  which is gone by the strobe.
- Headroom (414 mV, slow_cold) is the column at full swing against the mirror's 1 % drop at 0.28 V.
- Noise is not met. The D2 island reset (188 uV at typ) and the amplifier's input pair (144 uV) are the largest
  terms.
- Model agreement (0.34 %, fast_hot; model bench runs on commit 993074a). The transistors read 2.0086 between
  inputs of 55 and 294 mV and the model 2.0154. The model's ideal gain from the extracted capacitors is already
  2.0135, so most of the gap is the islands' parasitic account, which the model takes from the wiring capacitors
  by pair of nets and the devices' share from one AC probe. The finite loop gain (6,245 at fast_hot, the lowest)
  takes 0.08 % off.
- Logic bench and reset test (0 failures, 0 unknowns; ``signoff sim`` of the logic bench on commit 4e5e970). The
  relation with the least room is the hand-over of EN between columns, half a tick, which the bench asserts on
  every half cycle.
- Flow (0 violations, setup 0.42 ns at slow, hold 0.13 ns at fast; ``signoff sim`` of the flow bench on commit
  ecb2c06). Setup is set by the falling-edge EN register to the EN outputs, a half-period path with a 3 ns output
  delay. Hold is set by the register that marks the first readout, which feeds back to itself.
