* The other 255 channels of the array on VCM and VREF, added to the rig

.include spice/refload.spice

* SUPPLIES
* The copy has supplies of its own, so that the power figures count the channel alone. Its
* 1.2 V supply takes the same step.
vddx vddx 0 pwl(0 0 5n {vdd} {tstep} {vdd} {tstep+1n} {vafter})
vpixx vddpixx 0 pwl(0 0 5n {vddpix})
vghx vghx 0 pwl(0 0 5n {vgh})
iibcolx vddpixx ibcolx pwl(0 0 5n 510u)

* OTHER CHANNELS
xothers vcm vref vddx vghx vddpixx ibcolx 0 pre sel reset shs shr bs br trow dump refload
