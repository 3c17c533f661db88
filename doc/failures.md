# Design failures

- **Pixel FD below ground.** The first pixel coupled 0.65 of the select step onto FD, so a deselected bright pixel went below 0 V and the photodiode junction stopped the ramp transient with a time step too small. The select capacitor was cut from 22 fF to 10 fF (coupling about 0.45).
- **Offset of 3 mV after subtraction.** With the top plates floating after sampling, SHS and SHR turn-off charge moved TS and TR, and the floating bottom plates SP and SN with them, 110 mV to 200 mV below VCM. BS and BR then conducted in weak inversion during the wait, differently on each side. A 100 fF hold capacitor from each top plate to ground keeps the bottom plates near VCM. The residual fell to 0.39 mV at most over 20 seeds at typ.
- **Failed operating points.** Three of twenty mismatch seeds found no operating point. Every supply of the whole-channel rig now ramps from 0 V in 5 ns so that the operating point is the trivial one.
- **Loop margin above 180 degrees.** The loop bench took 180 degrees plus the continuous phase, so a loop with an extra inversion read 316 degrees. The margin is now 180 degrees less the wrapped crossover phase.
- **Extra sequencer ticks at slow_cold.** The bridge into the sequencer read the clock as unknown between 0.45 V and 0.65 V. When a time point fell inside a clock edge the RTL saw two rising edges (0 to x, then x to 1), so the row ran up to three ticks early and the reads lost their D2 strobe. The bridge now has one threshold at half the supply.
- **Ramp transient stalled at power-up.** With the supplies ramping from 0 V, the selected pixel's floating diffusion sat near 0 V, where the kit photodiode junction (17.9 kOhm series resistance on about 12 fF) held ngspice at sub-picosecond steps; in a copy of the typ ramp deck, 1 ns of simulated time took over a minute, and in CI the read hit the 30-minute limit. The selected FD now starts at 0.3 V like the idle rows (a row left from an earlier frame), and every whole-channel transient starts from the all-zero state with its bias currents ramped too. The same copy then ran the whole ramp read in 4.7 minutes.
- **Column bench mirror sweep on a ramped supply.** The DC sweep of the second mirror used the ramped VDDPIX, which reads 0 V in a DC analysis, so the mirror sank 0.1 pA and the limit came out wrong. The swept mirror has its own steady supply.
- **Sampling noise far below kT/C.** The noise bench drove the column through a noiseless 20 kOhm resistor, so only the switch's share of each sample's kT/C was counted (6 uV in a single-bench run at typ). The resistor, standing for the follower's output resistance, is now noisy, and each sample reads 111 uV at typ and 70 C in the sign-off run of the clean-clone CI.
- **D2 moved with the signal at the slow corners.** The 0.3 um island resets settled the islands (about 0.5 pF with the bottoms connected) with a 4 ns time constant at slow_hot, so the 20 ns D2 reset pulse left about 1 % of the D1 excursion on P and N (island waveforms of the slow_hot ramp read). D2 then rose with the signal, by 17 mV over the ramp, and the gain of D1 - D2 read 1.904 at slow_hot and 1.932 at slow_cold in a local sign-off run; test mode missed by the same error. NRST and PRST are now 0.8 um wide. In the sign-off run of the clean-clone CI the ramp reads 1.995 at slow_hot, test mode 0.20 % there, and the offset over 20 seeds stays at 0.37 mV at most.
