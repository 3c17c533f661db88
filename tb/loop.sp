DTS amplifier loop gain with the bus load, D1 and test configurations

.include spice/dts_amp.spice
.include spice/busload.spice

* ONE CHANNEL IN D1
* Switch gates sit at static levels. XBAR holds the two top plates together.
.subckt d1_channel vdd vdda vgh tst aout bus p n
ibamp vdda ibamp 10u
vcm vcm_s 0 0.05
rcm vcm_s vcm 1k
vref vref_s 0 0.2
rref vref_s vref 1k
vtst vtst_s 0 0.35
rtst vtst_s vtst 1k
xnet tops tops p n bus vcm vref vtst 0 0 vdd vdd 0 0 0 vgh tst vdd 0 dtsnet
xamp vdda 0 ibamp p n aout vdd vgh dts_amp
xbus bus vdd 0 busload

* DC PATHS
* Stand in for the charge that the floating islands and tops hold in D1. They put the
* output at VREF for the operating point and are open above 10 kHz.
rtop tops vcm 1G
rpdc p vcm 1G
rfbdc bus n 3G
rndc n 0 1G
.ends d1_channel

* SUPPLIES
vdd vdd 0 {vdd}
vgh vgh 0 {vgh}
vamp vdda 0 {vdd}
vtsthi tsthi 0 {vdd}

* PROBES
* Each configuration runs twice, once with voltage and once with current injected
* at the amplifier output, and the two are combined after Middlebrook.
xd1v vdd vdda vgh 0 aout_d1v bus_d1v p_d1v n_d1v d1_channel
vp_d1v bus_d1v aout_d1v dc 0 ac 1
xd1i vdd vdd vgh 0 aout_d1i bus_d1i p_d1i n_d1i d1_channel
vp_d1i bus_d1i aout_d1i dc 0
ip_d1i 0 bus_d1i dc 0 ac 1
xtsv vdd vdd vgh tsthi aout_tsv bus_tsv p_tsv n_tsv d1_channel
vp_tsv bus_tsv aout_tsv dc 0 ac 1
xtsi vdd vdd vgh tsthi aout_tsi bus_tsi p_tsi n_tsi d1_channel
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
let pm_d1 = 180 + ph_d1
let pm_ts = 180 + ph_ts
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
