* Column bench: a pixel read at full swing on the column bias, and the mirror's saturation limit

.include spice/column.spice

* photo: photocurrent that takes the column more than the full 0.35 V below its reset level
* tdesel: time SEL falls, which only the first run uses
.param photo=25n tdesel=1
* The selected FD starts at 0.3 V, as a row left from an earlier frame: from 0 V
* the photodiode junction's series resistance held ngspice at sub-picosecond steps.
.ic v(fd)=0.3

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
* A second mirror, its output swept from 0 V to 1.5 V in 15 us and back for the saturation
* limit. The sweep is a transient because a DC analysis could not find the operating point of
* the floating pixel at slow_cold. At 0.1 V/us the output capacitance carries about 1 nA,
* which the post script cancels by averaging the two directions. A slower sweep let the idle
* FDs leak down into the photodiodes' forward region at 70 C.
.param tsweep=15u
vpixsweep pixsweep 0 pwl(0 0 5n {vddpix})
ibsweep pixsweep ibsweep pwl(0 0 5n 2u)
vsweep colsweep 0 pwl(0 0 {tsweep} 1.5 {2*tsweep} 0)
xsweep pixsweep ibsweep 0 colsweep 0 colbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(fd) v(col) v(xcolumn.fdidle) v(colsweep) i(vsweep)

* SATURATION LIMIT
* the limit is where the sunk current falls 1 % below its value at 1 V
tran 5n 30u 0 20n uic
let level = v(colsweep)
let sunk = -i(vsweep)
wrdata sweep.dat level sunk
destroy all

* IDLE FLOATING DIFFUSIONS
* A dark pixel reset and then deselected leaves its FD at the highest idle level,
* where the 255 idle followers are closest to conducting. The column model starts
* its idle rows at the highest level that this run finds over the corners.
alterparam tdesel = 250n
alterparam photo = 0
reset
tran 0.5n 400n 0 1n uic
let fd = v(fd)
wrdata idle.dat fd
destroy all

* READ
alterparam tdesel = 1
alterparam photo = 25n
reset
tran 0.5n 1700n 0 1n uic
let col = v(col)
let fd = v(fd)
let fdidle = v(xcolumn.fdidle)
wrdata read.dat col fd fdidle
destroy all

.endc
.end
