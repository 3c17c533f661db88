Design review
=============

The plan was reviewed before design work, and a second review of the plan added R2-1. The table keeps each
finding with its failing case, its fix, the test or run that covers it, and the result measured so far. Results
are from the schematic, from the whole sign-off run ``signoff run signoff/channel.toml`` in the clean-clone CI run
of 2026-12-22; where a result says 'not yet run', no run was made.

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
     - bus 1.51 pF at typ, 1.62 to 1.66 pF at the other corners (settle bench)
   * - DR-2
     - turn-off charge of SHS, SHR and XBAR on the tied tops enters D1 only, 2.4 to 5 mV
     - blocking
     - pseudo-differential islands, CS to P and CR to N, CF matched by CFP and CTN by CTP
     - offset bench at 20 seeds; mismatch off at four corners under 0.3 mV
     - 0.37 mV at most over 20 seeds at typ; the four corners without mismatch not yet run
   * - DR-3
     - the D2 replay imprinted the offset or read 1.09 (VR - VS); an over-range pixel folded back to dark
     - blocking
     - D2 resets both islands with the tops tied and the bottoms connected, loop closed as in D1
     - offset bench; ramp bench with one over-range pixel at slow_cold and fast_hot, monotonic
     - over-range pixel reads monotonic at all four corners
   * - DR-4
     - test charge drove the output below 0.15 V, tied tops did not short the inputs, gain relation off by two
     - blocking
     - inputs shorted by XBAR, BS and BR open at one instant, test charge on P, TST a transmission gate
     - testmode bench at slow_cold and fast_hot with D_test inside 0.15 V to VDD - 0.15 V
     - gain error 0.07 % at typ, 0.21 % at slow_cold, 0.20 % at slow_hot, 1.81 % at fast_hot (missed, pending); D_test 0.36 V at every corner
   * - DR-5
     - the summing node floated up to 51 us before the last column's D1, leaking 1 to 13 fC at fast_hot
     - major
     - island step a column ahead, samples wait as bottom-plate charge
     - a read in the last slot of a 32-channel bus at fast_hot (make target)
     - not yet run: the long-wait read comes with the corners
   * - DR-6
     - CT left out of the summing node: feedback factor 0.227, not 0.27
     - major
     - CTN and CTP counted on both islands, budgets redone
     - loop bench prints the feedback factor; noise bench at 70 C
     - feedback factor 0.240 to 0.246 over the corners; noise 501 uV at typ and 503 uV at fast_hot, both at 70 C (missed, pending)
   * - DR-7
     - a 100 uA first stage gave D1 about 61 ns at slow_hot
     - major
     - first stage about 200 uA, at least 20 uA a folded branch
     - settle bench at slow_hot prints the slewing interval
     - slewing 10.6 ns and D1 42.3 ns at slow_hot; D1 43.8 ns at worst (fast_hot)
   * - DR-8
     - column headroom at slow_cold overstated by about 0.2 V
     - major
     - low-voltage cascode mirror at 0.08 V Vdsat, follower at 2 uA, FD from pixel2t
     - colbias bench at slow_cold with the soft reset
     - 587 mV at slow_cold (column at reset 1.04 V, mirror limit 0.10 V), 922 mV at typ; the soft reset is RESET at VGH through the level shifter
   * - DR-9
     - hv gates saw 3.6 V at fast_hot, over the 3.3 V rating
     - major
     - VGH rail at min(VDDPIX, 3.3 V), hv NMOS L of 0.6 um or more, hv PMOS 0.5 um
     - ramp bench at fast_hot prints the largest hv gate voltage
     - 3.33 V at typ and fast_hot, 3.03 V at the slow corners
   * - DR-10
     - the class-AB core cannot fit 1.08 V at slow_cold with short-channel thresholds
     - major
     - output pair at L of 1 um, floating pair in weak inversion
     - loop bench at slow_cold prints quiescent current and phase margin
     - 271 uA and 72.9 deg at typ; 233 uA and 66.8 deg at slow_cold
   * - R2-1
     - the D2 reset freezes charge on CS and CR in series between P and N as well, kT x 1850 fF, 187 uV, and the sum misses 300 uV
     - major
     - the noise bench takes the released islands' differential capacitance from an AC probe, so CS and CR in series are counted; unit 150 fF
     - noise bench at 70 C
     - D2 reset term 182 uV at typ (island differential capacitance 631 fF in D2, 328 fF in D1); total 501 uV at typ, set by the amplifier's 422 uV (missed, pending)
