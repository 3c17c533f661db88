* Supply step: two equal reads, the second with a 30 mV, 1 ns step of the whole 1.2 V
* supply 20 ns before its reset sample

.param tick=10n trow={150*tick} t0=45n
* BR falls about 2.3 ns after the row tick 93 clock edge at typ (ramp bench waveforms), so
* the step's midpoint is placed 17.7 ns before that edge
.param vstep=0.03 tstep={t0+3*trow+93*tick-18.2n} vtstlevel=0.05 ttest=1 tlast=1
.include tb/rig.inc
.ic v(fd)=0.3

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* PHOTOCURRENT
* Five units, about 200 mV at the column, for every read. The first read only brings the
* pixel to the same levels as the two that are compared.
.param tq0={t0+100*tick} tq1={tq0+40*tick}
iph fd 0 pwl(0 0
+ {tq0+0*trow} 0 {tq0+0*trow+1n} {5*iunit} {tq1+0*trow} {5*iunit} {tq1+0*trow+1n} 0
+ {tq0+1*trow} 0 {tq0+1*trow+1n} {5*iunit} {tq1+1*trow} {5*iunit} {tq1+1*trow+1n} 0
+ {tq0+2*trow} 0 {tq0+2*trow+1n} {5*iunit} {tq1+2*trow} {5*iunit} {tq1+2*trow+1n} 0)

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)
* Steps are held to 1 ns between edges, as in the inl and offset benches; in the ramp read at
* typ this moved D1 by under 0.2 mV against 0.2 ns and saved a third of the run.
tran 0.2n 6.05u 0 1n uic
.include tb/reads.inc
.endc
.end
