* Offset of the whole channel at equal signal and reset levels, from a dark and a brighter read

.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1 tlast=1
.include tb/rig.inc
.include tb/offset.inc
.end
