DTS core alone with the bus load, loop gain in D1 and the capacitance of its islands

.include tb/d1channel.inc

* SUPPLIES
vdd vdd 0 {vdd}
vgh vgh 0 {vgh}

* LOOP PROBES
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

* ISLAND PROBES
* Both islands float: BSP, BRN and the resets open, BS and BR hold the bottom plates at
* VCM, CF's outer plate is on VREF through SL, and with TROW low each test capacitor
* sits on its own island. EN is off, so the bus stays at VREF. One copy takes a unit
* current at P and the other at N, and measure.island solves the islands' admittances.
xip vdd vdd vgh 0 bus_ip tops_ip tops_ip d1_channel gbs=1 gbsp=0 gsl=1 gsb=0 gen=0
+ rnbus=1e15 rngnd=1e15 rnvcm=100meg rbusref=100meg
ip_is 0 xip.xcore.p dc 0 ac 1
xin vdd vdd vgh 0 bus_in tops_in tops_in d1_channel gbs=1 gbsp=0 gsl=1 gsb=0 gen=0
+ rnbus=1e15 rngnd=1e15 rnvcm=100meg rbusref=100meg
in_is 0 xin.xcore.n dc 0 ac 1

.control
set num_threads=1
save v(bus_d1b) v(xd1b.xcore.p) v(xd1b.xcore.n) v(bus_d1p) v(xd1p.xcore.p) v(xd1p.xcore.n)
+ v(bus_d1n) v(xd1n.xcore.p) v(xd1n.xcore.n) v(xip.xcore.p) v(xip.xcore.n) v(xin.xcore.p)
+ v(xin.xcore.n)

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

* P and N of each island copy (injection p or n)
let p_p_re = real(v(xip.xcore.p))
let p_p_im = imag(v(xip.xcore.p))
let p_n_re = real(v(xip.xcore.n))
let p_n_im = imag(v(xip.xcore.n))
let n_p_re = real(v(xin.xcore.p))
let n_p_im = imag(v(xin.xcore.p))
let n_n_re = real(v(xin.xcore.n))
let n_n_im = imag(v(xin.xcore.n))
wrdata island.dat p_p_re p_p_im p_n_re p_n_im n_p_re n_p_im n_n_re n_n_im
.endc
.end
