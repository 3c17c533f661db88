DTS core alone with the bus load, loop gain in D1 and the capacitance of its islands

.include spice/busload.spice

* ONE DRAWN CORE
* Switch gates sit at static levels, given as 0 or 1 by the parameters, with TST and
* TROW low as in a normal row. The tops are tied as by XBAR. The defaults are D1: BSP,
* BRN, SB, EN and the Cc switch on, BS, BR, the resets and SL off.
.subckt core_copy vdd vgh bus params: gbs=0 gbsp=1 gsl=0 gsb=1 gen=1 rnbus=200meg rngnd=300meg
+ rnvcm=1e15 rbusref=1e15
ibamp vdd ibamp 10u
vcm vcm_s 0 0.12
rcm vcm_s vcm 1k
vref vref_s 0 0.2
rref vref_s vref 1k
vtst vtst_s 0 0.35
rtst vtst_s vtst 1k
vbs bs 0 {gbs*vdd}
vbsp bsp 0 {gbsp*vdd}
vsl sl 0 {gsl*vdd}
vsb sb 0 {gsb*vgh}
ven en 0 {gen*vdd}
vccen ccen 0 {vgh}
xcore tops tops bus vcm vref vtst bs bs bsp bsp 0 0 sl sb 0 0 en ccen ibamp vdd 0 dts_core
xbus bus vdd 0 busload

* DC PATHS
* The islands and the tops float, so these paths give them a DC level and are open
* above 10 kHz. In D1 the divider on N holds N at VCM (0.12 V) with the output at VREF
* (0.2 V). Paths of 100 to 300 MOhm keep the off switches' leakage from moving the
* operating point, which 1 GOhm did at fast_hot. A path of 1e15 Ohm is open.
rtop tops vcm 100meg
rpdc xcore.p vcm 100meg
rnbus bus xcore.n {rnbus}
rngnd xcore.n 0 {rngnd}
rnvcm xcore.n vcm {rnvcm}
rbusref bus vref {rbusref}
.ends core_copy

* SUPPLIES
vdd vdd 0 {vdd}
vgh vgh 0 {vgh}

* LOOP PROBES
* The amplifier output and SB share the net BUS inside the core, so the loop cannot be
* cut at the output from outside. Three copies each take one unit current (at BUS, at
* island P, at island N), and measure.loop solves the return ratio from their bus and
* island voltages.
xd1b vdd vgh bus_d1b core_copy
ib_d1 0 bus_d1b dc 0 ac 1
xd1p vdd vgh bus_d1p core_copy
ip_d1 0 xd1p.xcore.p dc 0 ac 1
xd1n vdd vgh bus_d1n core_copy
in_d1 0 xd1n.xcore.n dc 0 ac 1

* ISLAND PROBES
* Both islands float: BSP, BRN and the resets open, BS and BR hold the bottom plates at
* VCM, CF's outer plate is on VREF through SL, and with TROW low each test capacitor
* sits on its own island. EN is off, so the bus stays at VREF. One copy takes a unit
* current at P and the other at N, and measure.island solves the islands' admittances.
xip vdd vgh bus_ip core_copy gbs=1 gbsp=0 gsl=1 gsb=0 gen=0 rnbus=1e15 rngnd=1e15 rnvcm=100meg
+ rbusref=100meg
ip_is 0 xip.xcore.p dc 0 ac 1
xin vdd vgh bus_in core_copy gbs=1 gbsp=0 gsl=1 gsb=0 gen=0 rnbus=1e15 rngnd=1e15 rnvcm=100meg
+ rbusref=100meg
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
