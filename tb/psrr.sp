DTS core PSRR from its VDD with the bus load, D1 configuration

.include tb/d1channel.inc

* SUPPLIES
vdd vdd 0 {vdd}
vgh vgh 0 {vgh}
vamp vdda 0 dc {vdd} ac 1

* DIFFERENTIAL GAIN
* The sampled difference is driven across the two top plates through 1 kOhm, and the
* amplifier's own gain is read from its islands P and N.
xin vdd vdd vgh 0 out_in ts_in tr_in d1_channel
vin tsdrv_in tr_in dc 0 ac 1
rin tsdrv_in ts_in 1k

* SUPPLY GAIN
* The core's whole VDD (amplifier, bias and switch wells) takes the AC.
xsup vdd vdda vgh 0 out_sup tops_sup tops_sup d1_channel

.control
set num_threads=1
save v(out_in) v(xin.xcore.p) v(xin.xcore.n) v(out_sup) v(xsup.xcore.p) v(xsup.xcore.n)

ac dec 20 1k 10meg

* RECORD
* the supply instance's VDD is driven with 1 V AC, so its output is already per volt
let in_out_re = real(v(out_in))
let in_out_im = imag(v(out_in))
let in_diff_re = real(v(xin.xcore.p)-v(xin.xcore.n))
let in_diff_im = imag(v(xin.xcore.p)-v(xin.xcore.n))
let sup_out_re = real(v(out_sup))
let sup_out_im = imag(v(out_sup))
let sup_diff_re = real(v(xsup.xcore.p)-v(xsup.xcore.n))
let sup_diff_im = imag(v(xsup.xcore.p)-v(xsup.xcore.n))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata psrr.dat in_out_re in_out_im in_diff_re in_diff_im sup_out_re sup_out_im sup_diff_re sup_diff_im
.endc
.end
