* D1 settling of a 400 mV output step, and the bus capacitance

.param tick=10n trow={170*tick} t0=45n tr={t0+46*tick}
.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1
.include tb/rig.inc

* SEQUENCER
* The D1 slot runs 15 ticks here instead of 5, so the bus has a final value to settle to.
* The settling time is still counted from the enable edge.
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/settle2.vvp"]

* SOURCED COLUMN
* the first row primes with equal levels, the second reads 200 mV
.param vres=0.9 vsig=0.7
vcolumn colsrc 0 pwl(0 {vres} {t0+1*trow} {vres} {t0+1*trow+1n} {vsig} {tr+1*trow} {vsig} {tr+1*trow+1n} {vres})
rcolumn colsrc col 10k

* BUS CAPACITANCE
* A second bus carries the 31 idle channels and one more idle channel in place of the
* active one, every EN off. A 0.3 V to 0.9 V ramp in 100 ns gives C = I dt / dV.
vprobe bus2 0 pwl(0 0.3 300n 0.3 400n 0.9)
vcol2 col2s 0 0.8
rcol2 col2s col2 10k
xidle vdda 0 vddpixa vgha ibcol2 ibamp2 col2 bus2 vcm vref vtst
+ 0 0 0 0 0 vddd vddd 0 0 vddd vddd vddd 0 0 channel
iibcol2 vddpixa ibcol2 pwl(0 0 5n 2u)
iibamp2 vdda ibamp2 pwl(0 0 5n 10u)
xbusload2 bus2 vddd 0 busload

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst) i(vprobe)
tran 0.1n 3.2u 0 0.2n uic
.include tb/reads.inc

* BUS
meas tran qbus integ i(vprobe) from=310n to=390n
let bus_pf = -1e12 * qbus / (0.6 * 80 / 100)
echo "bus_pf = $&bus_pf"
.endc
.end
