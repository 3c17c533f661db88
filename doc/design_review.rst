Design review
=============

The plan was reviewed before design work. The table keeps each finding, its fix and the result measured so far on the schematic at the typical corner.

======  ========  ===========================================================  ==========================================
id      severity  fix                                                          result so far
======  ========  ===========================================================  ==========================================
DR-1    blocking  32-channel buses, Cc switched off the bus                    bus 1.51 pF at typ (settle bench)
DR-2    blocking  pseudo-differential islands                                  offset 0.39 mV at most over 20 seeds at typ
DR-3    blocking  D2 resets both islands with the tops tied                    over-range pixel reads monotonic at typ
DR-4    blocking  inputs shorted by XBAR in test mode, test charge on P       test gain error 0.15 % at typ
DR-5    major     island step a column ahead                                  long-wait read not yet run
DR-6    major     CT counted on both islands                                   feedback factor 0.243 at typ (loop bench)
DR-7    major     first stage about 200 uA                                     slewing 6.3 ns, D1 43.3 ns at typ
DR-8    major     low-voltage cascode mirror                                   colbias bench not yet finished
DR-9    major     VGH rail at most 3.3 V                                       largest hv gate 3.33 V at typ
DR-10   major     class-AB output at L of 1 um                                 quiescent current 271 uA at typ
R2-1    major     D2 reset noise counts CS and CR in series; unit 150 fF      noise bench not yet giving a figure
======  ========  ===========================================================  ==========================================
