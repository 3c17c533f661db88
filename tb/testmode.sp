* Test mode against the normal path: two normal reads, then one test read

* the sequencer's test input is raised for the last row only
.param vstep=0 tstep=1 vtstlevel=0.35 ttest={t0+3*trow-50n} tlast=1
.param tick=10n trow={150*tick} t0=45n
.include tb/rig.inc
.ic v(fd)=0.3

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* PHOTOCURRENT
* one unit and seven units for the normal reads, about 40 mV and 280 mV at the column;
* the test read's pixel is dark
.param tq0={t0+100*tick} tq1={tq0+40*tick}
iph fd 0 pwl(0 0
+ {tq0+0*trow} 0 {tq0+0*trow+1n} {1*iunit} {tq1+0*trow} {1*iunit} {tq1+0*trow+1n} 0
+ {tq0+1*trow} 0 {tq0+1*trow+1n} {7*iunit} {tq1+1*trow} {7*iunit} {tq1+1*trow+1n} 0)

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)
* Steps are held to 1 ns between edges, as in the inl and offset benches; in the ramp read at
* typ this moved D1 by under 0.2 mV against 0.2 ns and saved a third of the run.
tran 0.2n 6.05u 0 1n uic
.include tb/reads.inc
.endc
.end
