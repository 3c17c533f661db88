* Linearity of the whole channel: eleven reads from a sourced column

.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1
.include tb/rig.inc

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* SOURCED COLUMN
* The reset level stays at vres and the signal level steps so that D1 spans
* 0.15 V to VDD - 0.15 V; the first row only primes the channel.
.param tick=10n trow={150*tick} t0=45n tr={t0+46*tick} vres=0.9
.param dlow=-0.025 dstep={((vdd-0.35)/2-dlow)/10}
vcolumn colsrc 0 pwl(0 {vres}
+ {tr+0*trow} {vres} {t0+1*trow} {vres} {t0+1*trow+1n} {vres-dlow-0*dstep} {tr+1*trow} {vres-dlow-0*dstep} {tr+1*trow+1n} {vres}
+ {t0+2*trow} {vres} {t0+2*trow+1n} {vres-dlow-1*dstep} {tr+2*trow} {vres-dlow-1*dstep} {tr+2*trow+1n} {vres}
+ {t0+3*trow} {vres} {t0+3*trow+1n} {vres-dlow-2*dstep} {tr+3*trow} {vres-dlow-2*dstep} {tr+3*trow+1n} {vres}
+ {t0+4*trow} {vres} {t0+4*trow+1n} {vres-dlow-3*dstep} {tr+4*trow} {vres-dlow-3*dstep} {tr+4*trow+1n} {vres}
+ {t0+5*trow} {vres} {t0+5*trow+1n} {vres-dlow-4*dstep} {tr+5*trow} {vres-dlow-4*dstep} {tr+5*trow+1n} {vres}
+ {t0+6*trow} {vres} {t0+6*trow+1n} {vres-dlow-5*dstep} {tr+6*trow} {vres-dlow-5*dstep} {tr+6*trow+1n} {vres}
+ {t0+7*trow} {vres} {t0+7*trow+1n} {vres-dlow-6*dstep} {tr+7*trow} {vres-dlow-6*dstep} {tr+7*trow+1n} {vres}
+ {t0+8*trow} {vres} {t0+8*trow+1n} {vres-dlow-7*dstep} {tr+8*trow} {vres-dlow-7*dstep} {tr+8*trow+1n} {vres}
+ {t0+9*trow} {vres} {t0+9*trow+1n} {vres-dlow-8*dstep} {tr+9*trow} {vres-dlow-8*dstep} {tr+9*trow+1n} {vres}
+ {t0+10*trow} {vres} {t0+10*trow+1n} {vres-dlow-9*dstep} {tr+10*trow} {vres-dlow-9*dstep} {tr+10*trow+1n} {vres}
+ {t0+11*trow} {vres} {t0+11*trow+1n} {vres-dlow-10*dstep} {tr+11*trow} {vres-dlow-10*dstep} {tr+11*trow+1n} {vres})
rcolumn colsrc col 10k

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)
tran 0.2n 18.05u uic
.include tb/reads.inc
.endc
.end
