* Linearity of the whole channel: seven pixel reads across the output range

.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1 tlast=1
.include tb/rig.inc
.ic v(fd)=0.3

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* PHOTOCURRENT
* Six reads step the pixel up to the level that puts D1 near VDD - 0.13 V, each charge
* landing in the readout part of the row before it. The last read takes its charge after the
* RESET pulse instead, so its reset level lies below its signal level and D1 lands near
* 0.14 V. The pixel's FD droops by 5 mV (typ) to 16 mV (fast_hot) between a reset sample and
* the next row's signal sample, which adds to every read's input and sets both charges.
* The first row only resets the pixel.
.param tick=10n trow={150*tick} t0=45n
.param tq0={t0+100*tick} tq1={tq0+40*tick}
.param utop={(vdd-0.36)/2/0.040} ulow=1.35
.param tn0={t0+7*trow+60*tick} tn1={tn0+20*tick}
iph fd 0 pwl(0 0
+ {tq0+0*trow} 0 {tq0+0*trow+1n} {utop*1/6*iunit} {tq1+0*trow} {utop*1/6*iunit} {tq1+0*trow+1n} 0
+ {tq0+1*trow} 0 {tq0+1*trow+1n} {utop*2/6*iunit} {tq1+1*trow} {utop*2/6*iunit} {tq1+1*trow+1n} 0
+ {tq0+2*trow} 0 {tq0+2*trow+1n} {utop*3/6*iunit} {tq1+2*trow} {utop*3/6*iunit} {tq1+2*trow+1n} 0
+ {tq0+3*trow} 0 {tq0+3*trow+1n} {utop*4/6*iunit} {tq1+3*trow} {utop*4/6*iunit} {tq1+3*trow+1n} 0
+ {tq0+4*trow} 0 {tq0+4*trow+1n} {utop*5/6*iunit} {tq1+4*trow} {utop*5/6*iunit} {tq1+4*trow+1n} 0
+ {tq0+5*trow} 0 {tq0+5*trow+1n} {utop*iunit} {tq1+5*trow} {utop*iunit} {tq1+5*trow+1n} 0
+ {tn0} 0 {tn0+1n} {2*ulow*iunit} {tn1} {2*ulow*iunit} {tn1+1n} 0)

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)
* Steps are held to 1 ns between edges: against 0.2 ns this moved D1 by under 0.2 mV in the
* ramp read at typ and saved a third of the run.
tran 0.2n 12.05u 0 1n uic
.include tb/reads.inc
.endc
.end
