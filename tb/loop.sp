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
let tv_ts = -v(aout_tsv)/v(bus_tsv)
let ti_ts = i(vp_tsi)/(1-i(vp_tsi))
let t_ts = (tv_ts*ti_ts-1)/(tv_ts+ti_ts+2)

* FEEDBACK FACTOR AND AMPLIFIER GAIN
let beta = (v(n_d1v)-v(p_d1v))/v(bus_d1v)
let gain = v(aout_d1v)/(v(p_d1v)-v(n_d1v))

* RECORD
let t_d1_re = real(t_d1)
let t_d1_im = imag(t_d1)
let t_ts_re = real(t_ts)
let t_ts_im = imag(t_ts)
let beta_re = real(beta)
let beta_im = imag(beta)
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat t_d1_re t_d1_im t_ts_re t_ts_im beta_re beta_im gain_re gain_im
.endc
.end
