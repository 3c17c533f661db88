* Test mode against the normal path: two normal reads, then one test read

* the sequencer's test input is raised for the last row only
.param vstep=0 tstep=1 vtstlevel=0.35 ttest={t0+3*trow-50n}
.param tick=10n trow={150*tick} t0=45n tr={t0+46*tick}
.include tb/rig.inc

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* SOURCED COLUMN
.param vres=0.9
vcolumn colsrc 0 pwl(0 {vres}
+ {t0+1*trow} {vres} {t0+1*trow+1n} {vres-0.05} {tr+1*trow} {vres-0.05} {tr+1*trow+1n} {vres}
+ {t0+2*trow} {vres} {t0+2*trow+1n} {vres-0.3} {tr+2*trow} {vres-0.3} {tr+2*trow+1n} {vres})
rcolumn colsrc col 10k

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)
tran 0.2n 6.05u uic
.include tb/reads.inc
.endc
.end
