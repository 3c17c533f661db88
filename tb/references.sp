* Offset of the whole channel with the other 255 channels of the array on VCM and VREF

.param vstep=0 tstep=1 vtstlevel=0.05 ttest=1 tlast=1
.include tb/rig.inc
.include tb/array.inc
.include tb/offset.inc
.end
