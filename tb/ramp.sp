* Ramp read of the whole channel: six pixel levels and one over-range pixel

.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1 tlast=1
.include tb/rig.inc
.ic v(fd)=0.3

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]

* PHOTOCURRENT
* Each read's charge lands in the readout part of the row before it, after the pixel reset.
* The first row only resets the pixel. The over-range read's 20 units, about 0.7 V at the
* column and well past the 0.35 V swing, land early in its own signal phase instead: with
* SEL low they would take FD below ground.
.param tick=10n trow={150*tick} t0=45n
.param tq0={t0+100*tick} tq1={tq0+40*tick}
.param tover={t0+7*trow+6*tick}
iph fd 0 pwl(0 0
+ {tq0+1*trow} 0 {tq0+1*trow+1n} {1*iunit} {tq1+1*trow} {1*iunit} {tq1+1*trow+1n} 0
+ {tq0+2*trow} 0 {tq0+2*trow+1n} {2*iunit} {tq1+2*trow} {2*iunit} {tq1+2*trow+1n} 0
+ {tq0+3*trow} 0 {tq0+3*trow+1n} {3*iunit} {tq1+3*trow} {3*iunit} {tq1+3*trow+1n} 0
+ {tq0+4*trow} 0 {tq0+4*trow+1n} {4*iunit} {tq1+4*trow} {4*iunit} {tq1+4*trow+1n} 0
+ {tq0+5*trow} 0 {tq0+5*trow+1n} {5*iunit} {tq1+5*trow} {5*iunit} {tq1+5*trow+1n} 0
+ {tover} 0 {tover+1n} {80*iunit} {tover+100n} {80*iunit} {tover+101n} 0)

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst) v(fd)
+ v(vddd) v(vddpixa) v(vgha) v(vghb) i(vdda) i(vddd) i(vpixa) i(vgha) i(vghb)
+ v(reset_h) v(sel_h) v(xch.pre_h) v(xch.shs_h) v(xch.shr_h) v(xch.xbar_h) v(xch.sb_h) v(xch.ccen_h)
* Steps are held to 1 ns between edges, as in the inl and offset benches; in the ramp read at
* typ this moved D1 by under 0.2 mV against 0.2 ns and saved a third of the run.
tran 0.2n 12.05u 0 1n uic
.include tb/reads.inc

* SUPPLIES AND HV GATES
let p_vdda = -v(vdda) * i(vdda)
let p_vddd = -v(vddd) * i(vddd)
let p_vddpixa = -v(vddpixa) * i(vpixa)
let p_vgha = -v(vgha) * i(vgha)
let p_vghb = -v(vghb) * i(vghb)
let hv_reset = v(reset_h)
let hv_sel = v(sel_h)
let hv_pre = v(xch.pre_h)
let hv_shs = v(xch.shs_h)
let hv_shr = v(xch.shr_h)
let hv_xbar = v(xch.xbar_h)
let hv_sb = v(xch.sb_h)
let hv_ccen = v(xch.ccen_h)
wrdata power.dat p_vdda p_vddd p_vddpixa p_vgha p_vghb
+ hv_reset hv_sel hv_pre hv_shs hv_shr hv_xbar hv_sb hv_ccen
.endc
.end
