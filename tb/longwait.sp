* Last column of a 32-channel bus after the full wait, against the same pixel in the first slot

.param tick=10n trow={750*tick} t0=45n
* LAST rises in the third row's pre-discharge, after the last column's wrap has ended
.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1 tlast={t0+2*trow+3.5*tick}
.include tb/rig.inc
.include tb/array.inc
.ic v(fd)=0.3

* SEQUENCER
* 32-column bus: the channel takes column 0's signals for the first two rows and column 31's
* for the third
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq32.vvp"]

* PHOTOCURRENT
* The first row only resets the pixel. Five units, about 200 mV at the column, land in the
* readout part of the first and of the second row, so both reads see the same pixel.
* units=0 reads a dark pixel.
.param units=5
.param tq0={t0+100*tick} tq1={tq0+40*tick}
iph fd 0 pwl(0 0
+ {tq0+0*trow} 0 {tq0+0*trow+1n} {units*iunit} {tq1+0*trow} {units*iunit} {tq1+0*trow+1n} 0
+ {tq0+1*trow} 0 {tq0+1*trow+1n} {units*iunit} {tq1+1*trow} {units*iunit} {tq1+1*trow+1n} 0)

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)
tran 0.2n 22.6u 0 1n uic
.include tb/reads.inc
.endc
.end
