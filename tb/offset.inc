* Offset reads shared by the offset and reference benches

.ic v(fd)=0.3

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* PHOTOCURRENT
* The first row only resets the pixel. Three units, about 120 mV at the column, land in its
* readout part for the brighter read, and the last read is dark: its signal level is the
* reset level of the row before, less the pixel's droop.
.param tick=10n trow={150*tick} t0=45n
.param tq0={t0+100*tick} tq1={tq0+40*tick}
iph fd 0 pwl(0 0 {tq0} 0 {tq0+1n} {3*iunit} {tq1} {3*iunit} {tq1+1n} 0)

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst) v(nrst)
tran 0.2n 4.55u 0 1n uic
.include tb/reads.inc

* REFERENCES
let nrst = v(nrst)
wrdata refs.dat vcm vref bs br nrst d1v d2v vdd
.endc
