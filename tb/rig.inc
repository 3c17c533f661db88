* Whole-channel rig shared by the channel benches: supplies, references, sequencer,
* row drivers, the channel and its bus. The including deck sets the column drive,
* the test input and the parameters below.
*   vstep     height of the VDD step (V), tstep its time
*   vtstlevel VTST level, ttest time the sequencer's test input rises

.include spice/dts_amp.spice
.include spice/dts_core.spice
.include spice/channel.spice
.include spice/busload.spice
.include spice/seqio.spice

* SUPPLIES
* Every supply and bias current ramps up from 0 V in 5 ns, and the benches start
* their transients from that all-zero state (uic), so no latch starts metastable
* and no operating-point search is needed.
vdda vdda 0 pwl(0 0 5n {vdd} {tstep} {vdd} {tstep+1n} {vdd+vstep})
vpixa vddpixa 0 pwl(0 0 5n {vddpix})
vgha vgha 0 pwl(0 0 5n {vgh})
vddd vddd 0 pwl(0 0 5n {vdd})
vpixb vddpixb 0 pwl(0 0 5n {vddpix})
vghb vghb 0 pwl(0 0 5n {vgh})

* BIAS CURRENTS
iibcol vddpixa ibcol pwl(0 0 5n 2u)
iibamp vdda ibamp pwl(0 0 5n 10u)

* REFERENCES
vvcm vcm_s 0 0.12
rvcm vcm_s vcm 1k
vvref vref_s 0 0.2
rvref vref_s vref 1k
vvtst vtst_s 0 {vtstlevel}
rvtst vtst_s vtst 1k

* CLOCK AND RESET
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 42n 0 42.2n {vdd})
rrstn rstn_s rstn 50
vtest test_s 0 pwl(0 0 {ttest} 0 {ttest+1n} {vdd})
rtest test_s test 50

* SEQUENCER
xseq clk rstn test vddd 0 pre sel reset shs shr xbar bs br bsp brn nrst prst sl sb en tst d1v d2v seqio

* ROW DRIVERS
xlssel vddd vghb sel sel_h 0 lvlshift
xlsrst vddd vghb reset reset_h 0 lvlshift

* CHANNEL
xch vdda 0 vddpixa vgha ibcol ibamp col bus vcm vref vtst
+ pre shs shr xbar sb bs br bsp brn nrst prst sl tst en channel

* BUS
xbusload bus vddd 0 busload
