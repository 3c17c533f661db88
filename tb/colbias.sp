Column bench: pixel read at full swing on the column bias, and the mirror saturation limit

.include spice/column.spice

.param photo = 20n
.param fdidle = 0.3
.ic v(xcolumn.fdidle) = {fdidle}

* SUPPLIES
Vvddpix vddpix 0 {vddpix}

* ROW CONTROLS
Vreset resetsrc 0 pwl(0 {vgh} 100n {vgh} 101n 0 1900n 0 1901n {vgh} 2000n {vgh} 2001n 0)
Rreset resetsrc reset 1k
Vsel selsrc 0 pwl(0 {vgh} 200n {vgh} 201n 0 1450n 0 1451n {vgh})
Rsel selsrc sel 1k

* PHOTOCURRENT
Iphoto fd 0 pwl(0 0 300n 0 301n {photo} 1300n {photo} 1301n 0)

* COLUMN CONTROLS
Vpre presrc 0 pwl(0 0 1400n 0 1401n {vgh} 1450n {vgh} 1451n 0)
Rpre presrc pre 1k
Vshs shssrc 0 pwl(0 0 1450n 0 1451n {vgh} 1850n {vgh} 1851n 0)
Rshs shssrc shs 1k
Vshr shrsrc 0 pwl(0 0 1900n 0 1901n {vgh} 2400n {vgh} 2401n 0)
Rshr shrsrc shr 1k
Vxbar xbar 0 0

* COLUMN
Xcolumn vddpix reset sel fd col 0 column
Ibcol vddpix ibcol 2u
Xbias vddpix ibcol pre col 0 colbias
Xsampler col shs shr xbar ts tr 0 sampler
Xcs ts 0 cap_cmim w=9.95u l=9.95u m=4
Xcr tr 0 cap_cmim w=9.95u l=9.95u m=4

* MIRROR SWEEP
Ibsweep vddpix ibsweep 2u
Vsweep colsweep 0 1
Xsweep vddpix ibsweep 0 colsweep 0 colbias

.control
set num_threads=1
save v(fd) v(col) v(xcolumn.fdidle)

* IDLE FD LEVEL
tran 1n 290n
meas tran fdlow find v(fd) at=290n
alterparam fdidle = $&fdlow
reset

* READ
tran 1n 2500n
meas tran colsignal find v(col) at=1840n
meas tran colreset find v(col) at=2390n
meas tran fdreset find v(fd) at=2390n
meas tran fdidleend find v(xcolumn.fdidle) at=2500n

* SATURATION LIMIT
* The limit is the column level at which the sunk current falls 5 % below its value at 1 V.
dc Vsweep 0 1.5 0.001
let sunk = -i(Vsweep)
meas dc sunkref find sunk at=1
let knee = 0.95 * sunkref
meas dc limit find v(colsweep) when sunk=knee cross=1

* FIGURES
* The lowest column level is the signal level, or the reset level less the full 0.35 V swing if the photocurrent fell short of it.
let lowest = min(colsignal, colreset - 0.35)
let headroom = 1000 * (lowest - limit)
echo "headroom_mv = $&headroom"
echo "col_reset_v = $&colreset"
echo "col_signal_v = $&colsignal"
echo "limit_v = $&limit"
echo "fd_reset_v = $&fdreset"
echo "fd_low_v = $&fdlow"
echo "sunk_ua = $&sunkref"
quit
.endc
.end
