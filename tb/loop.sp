DTS amplifier loop gain with the bus load, D1 and test configurations

.include tb/d1channel.inc

* SUPPLIES
vdd vdd 0 {vdd}
vgh vgh 0 {vgh}
vamp vdda 0 {vdd}
vtsthi tsthi 0 {vdd}

* PROBES
* Each configuration runs twice, once with voltage and once with current injected
* at the amplifier output, and the two are combined after Middlebrook. XBAR ties the
* two top plates of every instance.
xd1v vdd vdda vgh 0 aout_d1v bus_d1v p_d1v n_d1v tops_d1v tops_d1v d1_channel
vp_d1v bus_d1v aout_d1v dc 0 ac 1
xd1i vdd vdd vgh 0 aout_d1i bus_d1i p_d1i n_d1i tops_d1i tops_d1i d1_channel
vp_d1i bus_d1i aout_d1i dc 0
ip_d1i 0 bus_d1i dc 0 ac 1
xtsv vdd vdd vgh tsthi aout_tsv bus_tsv p_tsv n_tsv tops_tsv tops_tsv d1_channel
vp_tsv bus_tsv aout_tsv dc 0 ac 1
xtsi vdd vdd vgh tsthi aout_tsi bus_tsi p_tsi n_tsi tops_tsi tops_tsi d1_channel
vp_tsi bus_tsi aout_tsi dc 0
ip_tsi 0 bus_tsi dc 0 ac 1

.control
set num_threads=1
save v(aout_d1v) v(bus_d1v) v(p_d1v) v(n_d1v) v(aout_tsv) v(bus_tsv) i(vp_d1i) i(vp_tsi) i(vamp)

op
let iq_ua = -i(vamp)*1e6
echo "iq_ua = $&iq_ua"
let out_dc_v = v(aout_d1v)
echo "out_dc_v = $&out_dc_v"

ac dec 40 10k 3g

* LOOP GAIN
let tv_d1 = -v(aout_d1v)/v(bus_d1v)
let ti_d1 = i(vp_d1i)/(1-i(vp_d1i))
let t_d1 = (tv_d1*ti_d1-1)/(tv_d1+ti_d1+2)
let tdb_d1 = db(t_d1)
let tph_d1 = 180/pi*cph(t_d1)
let tv_ts = -v(aout_tsv)/v(bus_tsv)
let ti_ts = i(vp_tsi)/(1-i(vp_tsi))
let t_ts = (tv_ts*ti_ts-1)/(tv_ts+ti_ts+2)
let tdb_ts = db(t_ts)
let tph_ts = 180/pi*cph(t_ts)
meas ac ugf_d1 when tdb_d1=0 fall=1
meas ac ph_d1 find tph_d1 at=ugf_d1
meas ac ugf_ts when tdb_ts=0 fall=1
meas ac ph_ts find tph_ts at=ugf_ts
* The margin is 180 degrees less the crossover phase wrapped into -180..180, so that an
* extra inversion in the loop reads as a small margin rather than one above 180.
meas ac ref_d1 find tph_d1 at=1e6
meas ac ref_ts find tph_ts at=1e6
let lag_d1 = ph_d1 - 360 * floor((ph_d1 + 180) / 360)
let lag_ts = ph_ts - 360 * floor((ph_ts + 180) / 360)
let pm_d1 = 180 - abs(lag_d1)
let pm_ts = 180 - abs(lag_ts)
let pm_deg = min(pm_d1, pm_ts)
echo "pm_d1_deg = $&pm_d1"
echo "pm_test_deg = $&pm_ts"
echo "pm_deg = $&pm_deg"
let ugf_mhz = ugf_d1/1e6
echo "ugf_mhz = $&ugf_mhz"

* FEEDBACK FACTOR AND GBW
* Both are read at 1 MHz, on the single-pole slope and well above the DC paths.
let beta_ac = mag((v(n_d1v)-v(p_d1v))/v(bus_d1v))
let gain_ac = mag(v(aout_d1v)/(v(p_d1v)-v(n_d1v)))
meas ac beta find beta_ac at=1e6
meas ac gain_1m find gain_ac at=1e6
let gbw_mhz = gain_1m
echo "beta = $&beta"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
