* Whole-channel rig shared by the channel benches

.include spice/channel.spice
.include spice/busload.spice
.include spice/seqio.spice
.include spice/column.spice

* SUPPLIES
* Every supply and bias current ramps up from 0 V in 5 ns, and the benches start
* their transients from that all-zero state (uic), so no latch starts metastable
* and no operating-point search is needed. The analog and the driver 1.2 V supplies
* take the same step, downwards where an upward one would leave the 1.32 V limit.
.param vafter={vdd+vstep > 1.32 ? vdd-vstep : vdd+vstep}
vdda vdda 0 pwl(0 0 5n {vdd} {tstep} {vdd} {tstep+1n} {vafter})
vpixa vddpixa 0 pwl(0 0 5n {vddpix})
vgha vgha 0 pwl(0 0 5n {vgh})
vddd vddd 0 pwl(0 0 5n {vdd} {tstep} {vdd} {tstep+1n} {vafter})
vghb vghb 0 pwl(0 0 5n {vgh})

* UNIT PHOTOCHARGE
* One unit moves the column by about 40 mV at every corner. The charges come from the
* swing_v that the colbias bench printed for 12.5 fC (37.8 mV/fC at slow_hot, 40.8 at typ,
* 43.3 at fast_hot), keyed on the corner's VDD. Benches spread a unit over 400 ns.
.param qunit={vdd < 1.1 ? 1.055e-15 : (vdd > 1.3 ? 0.924e-15 : 0.982e-15)}
.param iunit={qunit/400n}

* BIAS CURRENTS
iibcol vddpixa ibcol pwl(0 0 5n 2u)
iibamp vdda ibamp pwl(0 0 5n 10u)

* REFERENCES
* VCM and VREF feed all 256 channels. Each comes through 10 Ohm, the most that the datasheet
* allows, onto 1 nF of on-chip MIM decoupling (417 units of 2.4 pF), the least it allows.
* The other channels of the array are in tb/array.inc, which the reference and long-wait
* benches add. Their tops pull VCM 46 mV down at fast_hot as the columns return from
* pre-discharge, and the 15 ns time constant with the array's 0.5 nF clears that long
* before the BS instant.
.param source_resistance=10 decoupling_units=417
vvcm vcm_s 0 0.12
rvcm vcm_s vcm {source_resistance}
xvcmdecap vcm 0 cap_cmim w=40u l=40u m={decoupling_units}
vvref vref_s 0 0.2
rvref vref_s vref {source_resistance}
xvrefdecap vref 0 cap_cmim w=40u l=40u m={decoupling_units}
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
* LAST moves the channel from the bus's first column to its last
vlast last_s 0 pwl(0 0 {tlast} 0 {tlast+1n} {vdd})
rlast last_s last 50
xseq clk rstn test last vddd 0 pre sel reset shs shr xbar bs br bsp brn nrst prst sl sb en tst trow d1v d2v dump seqio

* ROW DRIVERS
xlssel vddd vghb sel sel_h 0 lvlshift
xlsrst vddd vghb reset reset_h 0 lvlshift

* CHANNEL
xch vdda 0 vddpixa vgha ibcol ibamp col bus vcm vref vtst
+ pre shs shr xbar sb bs br bsp brn nrst prst sl tst trow en channel

* PIXEL COLUMN
* The including deck drives the selected FD with photocurrent and starts it at 0.3 V, as a
* row left from an earlier frame: from 0 V the photodiode junction (17.9 kOhm series
* resistance on 12 fF) held ngspice at sub-picosecond steps through the supply ramp.
xcolumn vddpixa reset_h sel_h fd col 0 column

* BUS
xbusload bus vddd 0 busload
