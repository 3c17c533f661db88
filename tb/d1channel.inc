.include spice/busload.spice

* ONE DRAWN CORE IN D1
* Switch gates sit at static levels: BS, BR, resets and SL off, BSP and BRN on, SB and
* EN on. The including deck ties TS to TR for XBAR, or drives one against the other. The
* core's own supply is vdda, so that a deck can read its current or drive it with AC.
* TST drives TROW as well: the test configuration is a test row, and with TST low the
* test capacitors sit shorted onto their islands as in a normal row.
.subckt d1_channel vdd vdda vgh tst bus ts tr
ibamp vdda ibamp 10u
vcm vcm_s 0 0.12
rcm vcm_s vcm 1k
vref vref_s 0 0.2
rref vref_s vref 1k
vtst vtst_s 0 0.35
rtst vtst_s vtst 1k
xcore ts tr bus vcm vref vtst 0 0 vdd vdd 0 0 0 vgh tst tst vdd vgh ibamp vdda 0 dts_core
xbus bus vdd 0 busload

* DC PATHS
* The islands float in D1 and are reached through their names inside the core. These
* stand in for the charge that the islands and tops hold in D1. They put the output at
* VREF for the operating point and are open above 10 kHz. The divider on N holds N at
* VCM (0.12 V) with the bus at VREF (0.2 V). At 1 GOhm the off switches' leakage took
* the output to 0.09 V at fast_hot, so the paths are 100 to 300 MOhm.
rtop tr vcm 100meg
rpdc xcore.p vcm 100meg
rfbdc bus xcore.n 200meg
rndc xcore.n 0 300meg
.ends d1_channel
