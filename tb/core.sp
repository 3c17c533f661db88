DTS core alone in D1 with the bus load, loop gain and phase margin

.include tb/d1channel.inc

* SUPPLIES
vdd vdd 0 {vdd}
vgh vgh 0 {vgh}

* PROBES
* The amplifier output and SB share the net BUS inside the core, so the loop cannot be
* cut at the output from outside. Three copies each take one unit current (at BUS, at
* island P, at island N), and measure.loop solves the return ratio from their bus and
* island voltages.
xd1b vdd vdd vgh 0 bus_d1b tops_d1b tops_d1b d1_channel
ib_d1 0 bus_d1b dc 0 ac 1
xd1p vdd vdd vgh 0 bus_d1p tops_d1p tops_d1p d1_channel
ip_d1 0 xd1p.xcore.p dc 0 ac 1
xd1n vdd vdd vgh 0 bus_d1n tops_d1n tops_d1n d1_channel
in_d1 0 xd1n.xcore.n dc 0 ac 1

.control
set num_threads=1
save v(bus_d1b) v(xd1b.xcore.p) v(xd1b.xcore.n) v(bus_d1p) v(xd1p.xcore.p) v(xd1p.xcore.n)
+ v(bus_d1n) v(xd1n.xcore.p) v(xd1n.xcore.n)

op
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
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat d1_b_bus_re d1_b_bus_im d1_b_p_re d1_b_p_im d1_b_n_re d1_b_n_im
+ d1_p_bus_re d1_p_bus_im d1_p_p_re d1_p_p_im d1_p_n_re d1_p_n_im
+ d1_n_bus_re d1_n_bus_im d1_n_p_re d1_n_p_im d1_n_n_re d1_n_n_im
.endc
.end
