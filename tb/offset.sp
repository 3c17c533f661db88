* Offset of the whole channel with equal signal and reset levels

.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1 tlast=1
.include tb/rig.inc
.ic v(fd)=0.3

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* DARK PIXEL
* No photocurrent: each read's signal level is the reset level of the row before. The first
* two rows only settle the pixel, whose first reset starts from the all-zero state.
iph fd 0 0

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)
tran 0.2n 4.55u uic
.include tb/reads.inc
.endc
.end
