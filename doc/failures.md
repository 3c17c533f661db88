# Design failures

- **Pixel FD below ground.** The first pixel coupled 0.65 of the select step onto FD, so a deselected bright pixel went below 0 V and the photodiode junction stopped the ramp transient with a time step too small. The select capacitor was cut from 22 fF to 10 fF (coupling about 0.45).
- **Offset of 3 mV after subtraction.** With the top plates floating after sampling, SHS and SHR turn-off charge moved TS and TR, and the floating bottom plates SP and SN with them, 110 mV to 200 mV below VCM. BS and BR then conducted in weak inversion during the wait, differently on each side. A 100 fF hold capacitor from each top plate to ground keeps the bottom plates near VCM. The residual fell to 0.39 mV at most over 20 seeds at typ.
- **Failed operating points.** Three of twenty mismatch seeds found no operating point. Every supply of the whole-channel rig now ramps from 0 V in 5 ns so that the operating point is the trivial one.
- **Loop margin above 180 degrees.** The loop bench took 180 degrees plus the continuous phase, so a loop with an extra inversion read 316 degrees. The margin is now 180 degrees less the wrapped crossover phase.
