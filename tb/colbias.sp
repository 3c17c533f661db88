* Column bench: a pixel read at full swing on the column bias, and the mirror's saturation limit

.include spice/column.spice

* photo: photocurrent that takes the column more than the full 0.35 V below its reset level
* fdidle: level of the idle rows' floating diffusions, set by the first run
* tdesel: time SEL falls, which only the first run uses
.param photo=25n fdidle=0.3 tdesel=1
* The selected FD starts at 0.3 V, as a row left from an earlier frame: from 0 V
* the photodiode junction's series resistance held ngspice at sub-picosecond steps.
.ic v(xcolumn.fdidle)={fdidle} v(fd)=0.3

* SUPPLIES
* every supply ramps from 0 V in 5 ns, so each run starts from the all-zero state
vvdd vdd 0 pwl(0 0 5n {vdd})
vvddpix vddpix 0 pwl(0 0 5n {vddpix})
vvgh vgh 0 pwl(0 0 5n {vgh})
ibcol vddpix ibcol pwl(0 0 5n 2u)

* ROW AND COLUMN CONTROLS
* Logic-level pulses with 100 ps edges through 50 Ohm, raised to VGH by the channel's
* level shifters. The first 750 ns are the previous frame: a soft reset, then the
* photocurrent. The read follows the operation table: pre-discharge 50 ns, signal
* 400 ns with SHS, reset 500 ns with a 100 ns RESET pulse and SHR.
.param tpre=750n tsig={tpre+50n} tres={tsig+400n} tend={tres+500n}
vsel sel_s 0 pwl(0 0 20n 0 20.1n {vdd} {tdesel} {vdd} {tdesel+0.1n} 0)
vreset reset_s 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0
+ {tres} 0 {tres+0.1n} {vdd} {tres+100n} {vdd} {tres+100.1n} 0)
vpre pre_s 0 pwl(0 0 {tpre} 0 {tpre+0.1n} {vdd} {tsig} {vdd} {tsig+0.1n} 0)
vshs shs_s 0 pwl(0 0 {tsig} 0 {tsig+0.1n} {vdd} {tres-10n} {vdd} {tres-9.9n} 0)
vshr shr_s 0 pwl(0 0 {tres+100n} 0 {tres+100.1n} {vdd} {tend-10n} {vdd} {tend-9.9n} 0)
rsel sel_s sel 50
rreset reset_s reset 50
rpre pre_s pre 50
rshs shs_s shs 50
rshr shr_s shr 50
xlssel vdd vgh sel sel_h 0 lvlshift
xlsreset vdd vgh reset reset_h 0 lvlshift
xlspre vdd vgh pre pre_h 0 lvlshift
xlsshs vdd vgh shs shs_h 0 lvlshift
xlsshr vdd vgh shr shr_h 0 lvlshift
xlsxbar vdd vgh 0 xbar_h 0 lvlshift

* PHOTOCURRENT
iphoto fd 0 pwl(0 0 200n 0 201n {photo} 700n {photo} 701n 0)

* COLUMN
* the channel's column part: pixel column, mirror with PRE, sampler into 150 fF
* units with their 100 fF hold capacitors
xcolumn vddpix reset_h sel_h fd col 0 column
xbias vddpix ibcol pre_h col 0 colbias
xsampler col shs_h shr_h xbar_h ts tr 0 sampler
xcs ts 0 cap_cmim w=9.95u l=9.95u m=1
xcs2 ts 0 cap_cmim w=9.95u l=9.95u m=1
xcs3 ts 0 cap_cmim w=9.95u l=9.95u m=1
xcs4 ts 0 cap_cmim w=9.95u l=9.95u m=1
xchs ts 0 cap_cmim w=8.2u l=8.2u m=1
xcr tr 0 cap_cmim w=9.95u l=9.95u m=1
xcr2 tr 0 cap_cmim w=9.95u l=9.95u m=1
xcr3 tr 0 cap_cmim w=9.95u l=9.95u m=1
xcr4 tr 0 cap_cmim w=9.95u l=9.95u m=1
xchr tr 0 cap_cmim w=8.2u l=8.2u m=1

* MIRROR SWEEP
* A second mirror, its output swept for the saturation limit. Its supply and
* current ramp with the others in the transients and hold their full values in
* the DC sweep, where a ramp would read its 0 V start.
vpixsweep pixsweep 0 dc {vddpix} pwl(0 0 5n {vddpix})
ibsweep pixsweep ibsweep dc 2u pwl(0 0 5n 2u)
vsweep colsweep 0 1
xsweep pixsweep ibsweep 0 colsweep 0 colbias

.control
set num_threads=1
save v(fd) v(col) v(xcolumn.fdidle)

* IDLE FLOATING DIFFUSIONS
* A dark pixel reset and then deselected leaves its FD at the highest idle level,
* where the 255 idle followers are closest to conducting.
alterparam tdesel = 250n
alterparam photo = 0
reset
tran 0.5n 400n 0 1n uic
meas tran fdlow find v(fd) at=400n
set fdlow = "$&fdlow"
destroy all

* READ
alterparam tdesel = 1
alterparam photo = 25n
alterparam fdidle = $fdlow
reset
tran 0.5n 1700n 0 1n uic
meas tran colsignal find v(col) at=1190n
meas tran colreset find v(col) at=1690n
meas tran fdreset find v(fd) at=1690n
meas tran fdsignal find v(fd) at=1190n
meas tran fdidleend find v(xcolumn.fdidle) at=1690n
set colsignal = "$&colsignal"
set colreset = "$&colreset"
set fdreset = "$&fdreset"
set fdsignal = "$&fdsignal"
set fdidleend = "$&fdidleend"
destroy all

* SATURATION LIMIT
* the column level at which the sunk current falls 5 % below its value at 1 V
dc vsweep 0 1.5 0.002
let sunk = -i(vsweep)
meas dc sunkref find sunk at=1
let knee = 0.95 * sunkref
meas dc limit find v(colsweep) when sunk=knee cross=1

* FIGURES
* The column at full swing is the reset level less the full 0.35 V. The
* photocurrent takes the signal level below it (swing_v above 0.35), which shows
* the follower and mirror still working there.
let cfull = $colreset - 0.35
let swing = $colreset - $colsignal
let headroom = 1000 * (cfull - limit)
let sunk_ua = 1e6 * sunkref
echo "headroom_mv = $&headroom"
echo "col_reset_v = $colreset"
echo "col_signal_v = $colsignal"
echo "swing_v = $&swing"
echo "limit_v = $&limit"
echo "fd_reset_v = $fdreset"
echo "fd_signal_v = $fdsignal"
echo "fd_idle_v = $fdlow"
echo "fd_idle_end_v = $fdidleend"
echo "sunk_ua = $&sunk_ua"
.endc
.end
