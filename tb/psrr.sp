DTS amplifier PSRR from VDD with the bus load, D1 configuration

.include tb/d1channel.inc

* SUPPLIES
vdd vdd 0 {vdd}
vgh vgh 0 {vgh}
vamp vdda 0 dc {vdd} ac 1

* INPUT GAIN
* The sampled difference is driven across the two top plates through 1 kOhm.
xin vdd vdd vgh 0 out_in out_in p_in n_in ts_in tr_in d1_channel
vin tsdrv_in tr_in dc 0 ac 1
rin tsdrv_in ts_in 1k

* SUPPLY GAIN
xsup vdd vdda vgh 0 out_sup out_sup p_sup n_sup tops_sup tops_sup d1_channel

.control
set num_threads=1
save v(out_in) v(ts_in) v(tr_in) v(out_sup)

ac dec 20 1k 10meg

let in_gain_ac = mag(v(out_in)/(v(ts_in)-v(tr_in)))
let vdd_gain_ac = mag(v(out_sup))
meas ac in_gain find in_gain_ac at=1e5
meas ac vdd_gain find vdd_gain_ac at=1e5
let vdd_gain_db = 20*log10(vdd_gain)
let psrr_db = 20*log10(in_gain/vdd_gain)
echo "in_gain = $&in_gain"
echo "vdd_gain_db = $&vdd_gain_db"
echo "psrr_db = $&psrr_db"
.endc
.end
