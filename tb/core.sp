DTS core alone in D1 with the bus load, loop gain and phase margin

.include spice/busload.spice

* SUPPLIES
vdd vdd 0 {vdd}
vgh vgh 0 {vgh}

* LOOP GAIN
* The amplifier output and SB share the net BUS inside the core, so the loop cannot be
* cut at the output from outside. Three copies each take one current injection (at BUS,
* at island P, at island N), and the return ratio is solved from the island and bus
* voltages of all three.
xbus vdd vgh bus_b d1_core
ib 0 bus_b dc 0 ac 1
xinp vdd vgh bus_p d1_core
ip 0 xinp.xcore.p dc 0 ac 1
xinn vdd vgh bus_n d1_core
in 0 xinn.xcore.n dc 0 ac 1

* ONE CORE IN D1
* Tops tied by XBAR, BS and BR off, BSP and BRN on, resets and SL off, SB and EN on.
.subckt d1_core vdd vgh bus
ibamp vdd ibamp 10u
vcm vcm_s 0 0.12
rcm vcm_s vcm 1k
vref vref_s 0 0.2
rref vref_s vref 1k
vtst vtst_s 0 0.35
rtst vtst_s vtst 1k
xcore tops tops bus vcm vref vtst 0 0 vdd vdd 0 0 0 vgh 0 vdd vgh ibamp vdd 0 dts_core
xload bus vdd 0 busload

* DC PATHS
* The islands float in D1 and are reached through their names inside the core. These
* stand in for the charge they hold and are open above 10 kHz. The divider on N puts
* the output at VREF (0.2 V against VCM at 0.12 V) for the operating point.
rtop tops vcm 100meg
rpdc xcore.p vcm 100meg
rfbdc bus xcore.n 200meg
rndc xcore.n 0 300meg
.ends d1_core

.control
set num_threads=1
save v(bus_b) v(xbus.xcore.p) v(xbus.xcore.n) v(bus_p) v(xinp.xcore.p) v(xinp.xcore.n) v(bus_n) v(xinn.xcore.p) v(xinn.xcore.n)

op
let out_dc_v = v(bus_b)
echo "out_dc_v = $&out_dc_v"

ac dec 40 10k 3g

* RETURN RATIO
* From the bus run the islands follow the bus (bp, bn). From the island runs the bus
* follows the islands (ap, an) with no injection at BUS. Negative feedback gives t > 0.
let bp = v(xbus.xcore.p)/v(bus_b)
let bn = v(xbus.xcore.n)/v(bus_b)
let det = v(xinp.xcore.n)*v(xinn.xcore.p) - v(xinp.xcore.p)*v(xinn.xcore.n)
let ap = (v(xinp.xcore.n)*v(bus_n) - v(bus_p)*v(xinn.xcore.n))/det
let an = (v(xinp.xcore.p)*v(bus_n) - v(bus_p)*v(xinn.xcore.p))/det
let t = an*bn - ap*bp
let tdb = db(t)
let tph = 180/pi*cph(t)

* MARGIN
* The phase is unwrapped from 10 kHz, where it must lie within 90 degrees of zero.
* Otherwise the feedback is positive and the margin is printed as -180.
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
let ph_low = tph[0]
let lowgain_db = tdb[0]
echo "lowgain_db = $&lowgain_db"
let pm_deg = 180 + ph_ugf - 360*floor((ph_low + 180)/360)
if abs(ph_low) >= 90
  let pm_deg = -180
end
echo "pm_deg = $&pm_deg"
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
