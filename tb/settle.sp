* D1 settling of a 400 mV output step, and the bus capacitance

.param tick=10n trow={170*tick} t0=45n
.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1 tlast=1
.include tb/rig.inc
.ic v(fd)=0.3

* SEQUENCER
* The D1 slot runs 15 ticks here instead of 5, so the bus has a final value to settle to.
* The settling time is still counted from the enable edge.
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/settle2.vvp"]

* PHOTOCURRENT
* The first row only resets the pixel. Five units, about 200 mV at the column, land in its
* readout part, so the second row's D1 steps about 400 mV above D2.
.param tq0={t0+100*tick} tq1={tq0+40*tick}
iph fd 0 pwl(0 0 {tq0} 0 {tq0+1n} {5*iunit} {tq1} {5*iunit} {tq1+1n} 0)

* BUS CAPACITANCE
* A second bus carries the 31 idle channels and one more idle channel in place of the
* active one, every EN off and TROW low as in a normal row. A 0.3 V to 0.9 V ramp in 100 ns
* and back gives C = I dt / dV. The two directions are taken together so that the idle
* output pairs' leakage, several hundred fF worth at fast_hot, drops out.
vprobe bus2 0 pwl(0 0.3 300n 0.3 400n 0.9 500n 0.3)
vcol2 col2s 0 0.8
rcol2 col2s col2 10k
xidle vdda 0 vddpixa vgha ibcol2 ibamp2 col2 bus2 vcm vref vtst
+ 0 0 0 0 0 vddd vddd 0 0 vddd vddd vddd 0 0 0 channel
iibcol2 vddpixa ibcol2 pwl(0 0 5n 2u)
iibamp2 vdda ibamp2 pwl(0 0 5n 10u)
xbusload2 bus2 vddd 0 busload

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst) i(vprobe) v(bus2)
tran 0.1n 3.2u 0 0.2n uic
.include tb/reads.inc

* BUS
let probe = i(vprobe)
let bus2 = v(bus2)
wrdata bus.dat probe bus2
.endc
.end
