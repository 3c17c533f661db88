* Supply step: two equal reads, the second with a 30 mV, 1 ns VDD step
* 20 ns before its reset sample

.param tick=10n trow={150*tick} t0=45n tr={t0+46*tick}
.param vstep=0.03 tstep={t0+2*trow+94*tick-20n} vtstlevel=0.05 ttest=1
.include tb/rig.inc

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* SOURCED COLUMN
.param vres=0.9 vsig=0.7
vcolumn colsrc 0 pwl(0 {vres}
+ {t0+1*trow} {vres} {t0+1*trow+1n} {vsig} {tr+1*trow} {vsig} {tr+1*trow+1n} {vres}
+ {t0+2*trow} {vres} {t0+2*trow+1n} {vsig} {tr+2*trow} {vsig} {tr+2*trow+1n} {vres})
rcolumn colsrc col 10k

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)
tran 0.2n 4.55u uic
.include tb/reads.inc
.endc
.end
