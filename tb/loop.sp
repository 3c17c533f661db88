DTS core loop gain with the bus load, D1 and test configurations

.include tb/d1channel.inc

* SUPPLIES
vdd vdd 0 {vdd}
vgh vgh 0 {vgh}
vamp vdda 0 {vdd}
vtsthi tsthi 0 {vdd}

* PROBES
* The amplifier output and SB share the net BUS inside the drawn core, so the loop
* cannot be cut at the output from outside. Each configuration runs three copies that
* each take one unit current: at BUS, at island P and at island N. measure.loop solves
* the return ratio from their bus and island voltages. XBAR ties the two top plates of
* every copy. Only the first copy runs from vdda, so that its current is the core's.
xd1b vdd vdda vgh 0 bus_d1b tops_d1b tops_d1b d1_channel
ib_d1 0 bus_d1b dc 0 ac 1
xd1p vdd vdd vgh 0 bus_d1p tops_d1p tops_d1p d1_channel
ip_d1 0 xd1p.xcore.p dc 0 ac 1
xd1n vdd vdd vgh 0 bus_d1n tops_d1n tops_d1n d1_channel
in_d1 0 xd1n.xcore.n dc 0 ac 1
xtsb vdd vdd vgh tsthi bus_tsb tops_tsb tops_tsb d1_channel
ib_ts 0 bus_tsb dc 0 ac 1
xtsp vdd vdd vgh tsthi bus_tsp tops_tsp tops_tsp d1_channel
ip_ts 0 xtsp.xcore.p dc 0 ac 1
xtsn vdd vdd vgh tsthi bus_tsn tops_tsn tops_tsn d1_channel
in_ts 0 xtsn.xcore.n dc 0 ac 1

.control
set num_threads=1
save v(bus_d1b) v(xd1b.xcore.p) v(xd1b.xcore.n) v(bus_d1p) v(xd1p.xcore.p) v(xd1p.xcore.n)
+ v(bus_d1n) v(xd1n.xcore.p) v(xd1n.xcore.n) v(bus_tsb) v(xtsb.xcore.p) v(xtsb.xcore.n)
+ v(bus_tsp) v(xtsp.xcore.p) v(xtsp.xcore.n) v(bus_tsn) v(xtsn.xcore.p) v(xtsn.xcore.n) i(vamp)

op
let iq_ua = -i(vamp)*1e6
echo "iq_ua = $&iq_ua"
let out_dc_v = v(bus_d1b)
echo "out_dc_v = $&out_dc_v"

ac dec 40 10k 3g

* RECORD
* bus, P and N of each copy (injection b, p or n), real and imaginary parts
let d1_b_bus_re = real(v(bus_d1b))
let d1_b_bus_im = imag(v(bus_d1b))
let d1_b_p_re = real(v(xd1b.xcore.p))
let d1_b_p_im = imag(v(xd1b.xcore.p))
let d1_b_n_re = real(v(xd1b.xcore.n))
let d1_b_n_im = imag(v(xd1b.xcore.n))
let d1_p_bus_re = real(v(bus_d1p))
let d1_p_bus_im = imag(v(bus_d1p))
let d1_p_p_re = real(v(xd1p.xcore.p))
let d1_p_p_im = imag(v(xd1p.xcore.p))
let d1_p_n_re = real(v(xd1p.xcore.n))
let d1_p_n_im = imag(v(xd1p.xcore.n))
let d1_n_bus_re = real(v(bus_d1n))
let d1_n_bus_im = imag(v(bus_d1n))
let d1_n_p_re = real(v(xd1n.xcore.p))
let d1_n_p_im = imag(v(xd1n.xcore.p))
let d1_n_n_re = real(v(xd1n.xcore.n))
let d1_n_n_im = imag(v(xd1n.xcore.n))
let ts_b_bus_re = real(v(bus_tsb))
let ts_b_bus_im = imag(v(bus_tsb))
let ts_b_p_re = real(v(xtsb.xcore.p))
let ts_b_p_im = imag(v(xtsb.xcore.p))
let ts_b_n_re = real(v(xtsb.xcore.n))
let ts_b_n_im = imag(v(xtsb.xcore.n))
let ts_p_bus_re = real(v(bus_tsp))
let ts_p_bus_im = imag(v(bus_tsp))
let ts_p_p_re = real(v(xtsp.xcore.p))
let ts_p_p_im = imag(v(xtsp.xcore.p))
let ts_p_n_re = real(v(xtsp.xcore.n))
let ts_p_n_im = imag(v(xtsp.xcore.n))
let ts_n_bus_re = real(v(bus_tsn))
let ts_n_bus_im = imag(v(bus_tsn))
let ts_n_p_re = real(v(xtsn.xcore.p))
let ts_n_p_im = imag(v(xtsn.xcore.p))
let ts_n_n_re = real(v(xtsn.xcore.n))
let ts_n_n_im = imag(v(xtsn.xcore.n))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat d1_b_bus_re d1_b_bus_im d1_b_p_re d1_b_p_im d1_b_n_re d1_b_n_im
+ d1_p_bus_re d1_p_bus_im d1_p_p_re d1_p_p_im d1_p_n_re d1_p_n_im
+ d1_n_bus_re d1_n_bus_im d1_n_p_re d1_n_p_im d1_n_n_re d1_n_n_im
+ ts_b_bus_re ts_b_bus_im ts_b_p_re ts_b_p_im ts_b_n_re ts_b_n_im
+ ts_p_bus_re ts_p_bus_im ts_p_p_re ts_p_p_im ts_p_n_re ts_p_n_im
+ ts_n_bus_re ts_n_bus_im ts_n_p_re ts_n_p_im ts_n_n_re ts_n_n_im
.endc
.end
