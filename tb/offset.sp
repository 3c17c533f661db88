* Offset of the whole channel with equal signal and reset levels

.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1
.include tb/rig.inc

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* SOURCED COLUMN
vcolumn colsrc 0 0.8
rcolumn colsrc col 10k

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)
tran 0.2n 3.05u uic
.include tb/reads.inc
.endc
.end
