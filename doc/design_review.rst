Design review
=============

The plan was reviewed before design work, and a second review of the plan added R2-1. The first transistor
channel was then reviewed against its waveforms (R3-1 to R3-14), and the revised budgets once more (R4-1 to R4-5).
The table keeps each finding with its failing case, its fix, the test or run that covers it, and the result
measured so far. Results are from the schematic, from the whole sign-off run ``signoff run signoff/channel.toml``
in the clean-clone CI run of 2026-12-23, except the crossings (doc/crossings.md) and the long-wait read
(doc/long_runs.md). Where a result says 'not run', no run was made.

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
     - bus 1.49 pF at typ, 1.39 to 1.59 pF at the other corners (settle bench)
   * - DR-2
     - turn-off charge of SHS, SHR and XBAR on the tied tops enters D1 only, 2.4 to 5 mV
     - blocking
     - pseudo-differential islands, CS to P and CR to N, CF matched by CFP and CTN by CTP
     - offset bench at 20 seeds; mismatch off at four corners under 0.3 mV
     - 1.12 mV at most over 20 seeds at typ; without mismatch 0.04 to 0.55 mV over the four corners, so fast_hot is above this test's 0.3 mV target but inside the 1.5 mV row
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
     - gain error 0.38 % at typ, 0.20 % at slow_cold, 0.19 % at slow_hot, 0.41 % at fast_hot; D_test 0.30 to 0.32 V
   * - DR-5
     - the summing node floated up to 51 us before the last column's D1, leaking 1 to 13 fC at fast_hot
     - major
     - island step a column ahead, samples wait as bottom-plate charge
     - a read in the last slot of a 32-channel bus at fast_hot (make target)
     - make longwait, recorded in doc/long_runs.md
   * - DR-6
     - CT left out of the summing node: feedback factor 0.227, not 0.27
     - major
     - CTN and CTP counted on both islands, budgets redone
     - loop bench prints the feedback factor; noise bench at 70 C
     - feedback factor 0.254 to 0.262 over the corners; noise 326 uV at typ and 338 uV at fast_hot, both at 70 C (missed, pending)
   * - DR-7
     - a 100 uA first stage gave D1 about 61 ns at slow_hot
     - major
     - first stage about 200 uA, at least 20 uA a folded branch
     - settle bench at slow_hot prints the slewing interval
     - first stage 400 uA, but the bus slews at about 23 V/us (the Ahuja branch current into Cc); D1 37.6 ns at slow_hot, the worst corner; slewing_ns misreads the ramp (1.1 ns)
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
     - 556 uA and 82.7 deg at typ; 514 uA and 76.1 deg at slow_cold
   * - R2-1
     - the D2 reset freezes charge on CS and CR in series between P and N as well, kT x 1850 fF, 187 uV, and the sum misses 300 uV
     - major
     - the noise bench takes the released islands' differential capacitance from an AC probe, so CS and CR in series are counted; unit 150 fF
     - noise bench at 70 C
     - D2 reset term 182 uV at typ (island differential capacitance 642 fF in D2, 339 fF in D1); total 326 uV at typ (missed, pending)
   * - R3-1
     - noise 501 uV at 70 C (typ), 503 uV at fast_hot; amplifier term 420 uV, 41 % of the bus noise from the undecoupled VBCN line, sinks with more gm than the pair, loads in triode, noise bandwidth 90 MHz for a 39 MHz loop
     - blocking
     - amplifier redesigned to the revised budget: bias lines decoupled, sinks and loads saturated at low gm/Id, Cc near 3 pF with gm1 to match, XBAR five times wider, CT trimmed, column mirror quieter
     - noise bench at every corner, 70 C, with the amplifier's share by group
     - noise 326 uV at typ and 338 uV at fast_hot (70 C), down from 501 and 503 uV, still missed and pending. At typ the kT/C terms are 95, 95, 132 and 182 uV and the amplifier over both slots 194 uV (input pair 137, sinks and tail 86, loads and cascodes 69, switches 63, bias 27, output 25, rest 38 uV). Four designs were tried (see failures.md). A scratch run of the noise deck on the extracted core read 333 uV at typ
   * - R3-2
     - 0.13 V across the input pair at fast_hot: test gain 1.8 % high, offset after subtraction 1.23 mV with no mismatch
     - major
     - tail widened, VCM raised to about 0.12 V, island resets that settle at slow_cold
     - testmode and offset_corners at every corner
     - 0.4 V across the input pair at fast_hot with VCM at 0.12 V; test-mode gain error 0.19 to 0.41 % (fast_hot worst), offset without mismatch 0.04 to 0.55 mV (fast_hot worst)
   * - R3-3
     - the offset row ran its 20 seeds at typ only, so the fast_hot offset was never judged
     - major
     - locked row offset_corners, the same figure at every corner with no mismatch
     - offset_corners row
     - offset_corners met at every corner, 0.55 mV at worst (fast_hot); 20 seeds at typ 1.12 mV at worst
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
     - EN parks only the output gates behind pass gates and the floating pair stays biased; D1 settles in 35.3 to 37.6 ns (slow_hot worst), set by about 18 ns of slewing and then the loop, with no enable kick on the bus; the stretch row reads 37.6 ns against 30 ns and gates nothing
   * - R3-6
     - the margin formula never used the low-frequency phase, so an inverted loop inside 120 degrees passed; the planted fault was caught by accident
     - major
     - negative feedback required at low frequency, margin from the unwrapped phase
     - tests on known loops (healthy, inverted, 45 degrees); the fault still fails phase_margin
     - margin from measure/loop.py with tests on healthy, inverted and 45-degree loops; the planted fault reads -48 to -52 degrees (an inverted loop) at the four corners and fails phase_margin
   * - R3-7
     - the supply step landed 12 ns before BR opened, stepped only the analog supply, and took VDD to 1.35 V at fast_hot
     - major
     - the whole 1.2 V supply steps 20 ns before the reset sample, the interval is printed, and the step goes down at fast_hot
     - supply bench at every corner
     - the analog and driver supplies step together; the step leads BR by 19.94 to 20.00 ns and goes down at fast_hot (1.32 to 1.29 V); shift 0.002 to 0.16 mV (fast_hot worst)
   * - R3-8
     - PSRR was referred to the channel input (gain 2)
     - minor
     - PSRR referred to the amplifier's differential input
     - psrr bench
     - PSRR as A_dm / A_vdd of the amplifier, 45.1 to 47.9 dB (slow_hot worst)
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
     - idle output pair, SB and Cc switch at their real sizes, wire 60 fF from 300 um of metal, next stage 0.76 pF; bus 1.49 pF at typ, 1.39 to 1.59 pF elsewhere; power 660 uW at typ from every supply
   * - R3-12
     - measurement tests that a constant function passes; no test of the measures computed inside the decks
     - major
     - known answers tight enough to catch a factor of 2 or a swapped sign, worst points in both orders, garbled input fails; deck measures moved to measure/
     - make test
     - 64 tests pass (make test); loop, PSRR, column, power and bus measures moved from the decks to measure/; the noise sum still lies in its deck
   * - R3-13
     - DR-5 named a make target that did not exist, the crossings were not run, DR-9 read 3.33 V with no row
     - major
     - make targets for the long-wait read and the crossings, with recorded results
     - make longwait, make crossings
     - make crossings and make longwait exist; crossings recorded in doc/crossings.md; the long-wait read is recorded in doc/long_runs.md; make mismatch (200 seeds) was not run to the end; the largest hv gate reads 3.33 V at typ and fast_hot and is printed, with no row
   * - R3-14
     - the over-range pixel read 344.6 mV at slow_hot, inside the 0.35 V swing
     - minor
     - an over-range pixel well past the swing at every corner, its input printed
     - ramp at every corner
     - 20 units of charge take the column 628 to 734 mV down (slow_cold lowest), and the ramp reads monotonic at every corner
   * - R4-1
     - with CS at 500 fF the D2 reset cannot go below 169 uV, and the total at fast_hot is 321 uV
     - blocking
     - CS at 600 fF, CT at half a unit or in test mode only, island parasitic trimmed
     - noise bench at every corner, 70 C
     - CS and CR at 600 fF, CT a whole unit (half a unit moved the test gain by 0.95 %), island estimate 25 fF; noise still 314 to 338 uV, missed
   * - R4-2
     - the XBAR switch's noise (about 133 uV a slot) lies outside nf kT / (beta Cc)
     - blocking
     - XBAR about five times wider, XBAR and SB budgeted as a term of their own
     - noise bench prints the switches' share
     - XBAR 5 um; the switches' share of the slot noise is 63 uV at typ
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
     - pair 70u/0.13u at gm/Id 16; beta 0.254 to 0.262
   * - R4-5
     - the operation table never opened SB after D2, which would leave CF of every idle channel on the bus
     - blocking
     - SB and EN open after the D2 strobe, and the next channel's EN rises after this one has fallen
     - settle prints bus_pf; the sequencer bench checks that one EN at most is on
     - SB and EN open after the D2 strobe and the next EN rises half a tick after this one falls; bus 1.49 pF at typ; the sequencer bench is not built yet

What sets each met row
----------------------

We looked at the waveform behind each of these figures at its worst corner, in the run folders of a local sign-off run of the same design, whose figures equal the CI run's.

- Settling (37.6 ns, slow_hot) is set first by slewing. The bus ramps from VREF to D1 (0.63 V) in about 18 ns,
  about 23 V/us, because the Ahuja branch carries about 56 uA into 3.5 pF, well below the tail's 400 uA. A ringing
  of about 1 mV then dies by 37 ns, and no kick follows EN rising. The settle bench's slewing_ns (1.1 ns) does not
  see this ramp, because its half-of-peak rule takes the peak slope from the 60 mV jump just after EN rises. That
  measure is wrong and is listed in failures.md, not yet mended.
- Phase margin (76 degrees, slow_cold) is set by the Ahuja compensation with 3.5 pF on F2 against the output pole
  of the class-AB stage on the 1.5 pF bus.
- INL (0.06 % FS, typ) is a bow over the eleven reads. Its largest residual, 0.57 mV, is at the lowest read
  (D1 0.11 V, just below the row's 0.15 V), where the output NMOS nears triode.
- Headroom (414 mV, slow_cold) is the column at full swing against the mirror's 1 % drop at 0.28 V.
- Noise is not met. The D2 island reset (182 uV at typ) and the amplifier's input pair (137 uV) are the largest
  terms.

Offset (0.55 mV at fast_hot), test mode (0.41 % at fast_hot) and the supply step (0.16 mV at fast_hot) are met by
their figures, but their waveforms were not read for this table, so what sets them is the plan's account, not a
reading: the island reset charge difference, the residual offset on the 0.23 V test step, and the BS and BR
turn-off charge difference.
