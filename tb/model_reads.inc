* Two reads of the whole channel for the model's comparison

.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1 tlast=1
.param tick=10n trow={150*tick} t0=45n
.include tb/rig.inc
.ic v(fd)=0.3

* PHOTOCURRENT
* The first row only resets the pixel. One unit and seven units, about 40 mV and 280 mV at
* the column, land in the readout parts of rows 0 and 1 and are read in rows 1 and 2.
.param tq0={t0+100*tick} tq1={tq0+40*tick}
iph fd 0 pwl(0 0
+ {tq0+0*trow} 0 {tq0+0*trow+1n} {1*iunit} {tq1+0*trow} {1*iunit} {tq1+0*trow+1n} 0
+ {tq0+1*trow} 0 {tq0+1*trow+1n} {7*iunit} {tq1+1*trow} {7*iunit} {tq1+1*trow+1n} 0)
