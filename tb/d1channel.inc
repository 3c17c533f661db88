.include spice/busload.spice

* ONE DRAWN CORE, IN D1 BY DEFAULT
* Switch gates sit at static levels, given as 0 or 1 by the parameters. The defaults are
* D1: BS, BR, resets and SL off, BSP and BRN on, SB and EN on. The including deck ties TS
* to TR for XBAR, or drives one against the other. The core's own supply is vdda, so that
* a deck can read its current or drive it with AC. TST drives TROW as well: the test
* configuration is a test row, and with TST low the test capacitors sit shorted onto their
* islands as in a normal row.
.subckt d1_channel vdd vdda vgh tst bus ts tr params: gbs=0 gbsp=1 gsl=0 gsb=1 gen=1
+ rnbus=200meg rngnd=300meg rnvcm=1e15 rbusref=1e15
ibamp vdda ibamp 10u
vcm vcm_s 0 0.12
rcm vcm_s vcm 1k
vref vref_s 0 0.2
rref vref_s vref 1k
vtst vtst_s 0 0.35
rtst vtst_s vtst 1k
vbs bs 0 {gbs*vdd}
vbsp bsp 0 {gbsp*vgh}
vsl sl 0 {gsl*vdd}
vsb sb 0 {gsb*vgh}
ven en 0 {gen*vdd}
xcore ts tr bus vcm vref vtst bs bs bsp bsp 0 0 sl sb tst tst en vgh ibamp vdda 0 dts_core
xbus bus vdd 0 busload

* DC PATHS
* The islands float in D1 and are reached through their names inside the core. These
* stand in for the charge that the islands and tops hold in D1. They put the output at
* VREF for the operating point and are open above 10 kHz. The divider on N holds N at
* VCM (0.12 V) with the bus at VREF (0.2 V). At 1 GOhm the off switches' leakage took
* the output to 0.09 V at fast_hot, so the paths are 100 to 300 MOhm. A path of 1e15 Ohm
* is open; a deck that releases both islands with EN off opens the divider and holds N
* at VCM and the bus at VREF instead.
rtop tr vcm 100meg
rpdc xcore.p vcm 100meg
rfbdc bus xcore.n {rnbus}
rndc xcore.n 0 {rngnd}
rnvcm xcore.n vcm {rnvcm}
rbusref bus vref {rbusref}
.ends d1_channel
