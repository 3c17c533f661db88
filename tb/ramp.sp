* Ramp read of the whole channel: six pixel levels and one over-range pixel

.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1
.include tb/rig.inc

* SEQUENCER
* two-column bus, as the reads use it
.model seqio_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq2.vvp"]
.include spice/column.spice

* PIXEL COLUMN
* Idle rows hold their floating diffusions low, below the follower threshold.
* The selected FD starts at the same level, as a row left from an earlier frame:
* from 0 V the photodiode's junction (17.9 kOhm series resistance on 12 fF)
* held ngspice at sub-picosecond steps through the supply ramp.
xcolumn vddpixa reset_h sel_h fd col 0 column
.ic v(xcolumn.fdidle)=0.3 v(fd)=0.3

* PHOTOCURRENT
* Each read's charge lands in the readout part of the row before it, after the pixel reset.
* The first row only resets the pixel. Levels are in units of iunit for 400 ns.
.param tick=10n trow={150*tick} t0=45n iunit=2.5n
.param tq0={t0+100*tick} tq1={tq0+40*tick}
iph fd 0 pwl(0 0
+ {tq0+1*trow} 0 {tq0+1*trow+1n} {1*iunit} {tq1+1*trow} {1*iunit} {tq1+1*trow+1n} 0
+ {tq0+2*trow} 0 {tq0+2*trow+1n} {2*iunit} {tq1+2*trow} {2*iunit} {tq1+2*trow+1n} 0
+ {tq0+3*trow} 0 {tq0+3*trow+1n} {3*iunit} {tq1+3*trow} {3*iunit} {tq1+3*trow+1n} 0
+ {tq0+4*trow} 0 {tq0+4*trow+1n} {4*iunit} {tq1+4*trow} {4*iunit} {tq1+4*trow+1n} 0
+ {tq0+5*trow} 0 {tq0+5*trow+1n} {5*iunit} {tq1+5*trow} {5*iunit} {tq1+5*trow+1n} 0
+ {tq0+6*trow} 0 {tq0+6*trow+1n} {9*iunit} {tq1+6*trow} {9*iunit} {tq1+6*trow+1n} 0)

.control
set num_threads=1
save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst) v(fd)
+ v(vddpixa) v(vgha) i(vdda) i(vpixa) i(vgha) v(reset_h) v(sel_h) v(xch.pre_h) v(xch.shs_h) v(xch.shr_h)
+ v(xch.xbar_h) v(xch.sb_h) v(xch.ccen_h)
tran 0.2n 12.05u uic
.include tb/reads.inc

* POWER
let supply = -(v(vdda) * i(vdda) + v(vddpixa) * i(vpixa) + v(vgha) * i(vgha))
meas tran power avg supply from=100n to=12u
let power_uw = 1e6 * power
echo "power_uw = $&power_uw"

* HV GATES
* ngspice's let has no binary max, so pairs are merged as (a + b + |a - b|) / 2
let hv1 = vecmax(v(reset_h))
let hv2 = vecmax(v(sel_h))
let hv3 = vecmax(v(xch.pre_h))
let hv4 = vecmax(v(xch.shs_h))
let hv5 = vecmax(v(xch.shr_h))
let hv6 = vecmax(v(xch.xbar_h))
let hv7 = vecmax(v(xch.sb_h))
let hv8 = vecmax(v(xch.ccen_h))
let hva = (hv1 + hv2 + abs(hv1 - hv2)) / 2
let hvb = (hv3 + hv4 + abs(hv3 - hv4)) / 2
let hvc = (hv5 + hv6 + abs(hv5 - hv6)) / 2
let hvd = (hv7 + hv8 + abs(hv7 - hv8)) / 2
let hve = (hva + hvb + abs(hva - hvb)) / 2
let hvf = (hvc + hvd + abs(hvc - hvd)) / 2
let hvmax = (hve + hvf + abs(hve - hvf)) / 2
echo "hv_gate_max_v = $&hvmax"
.endc
.end
