* Input-referred noise of D1 - D2, an estimate from .noise in each sampling, reset and transfer state

.include spice/dts_amp.spice
.include spice/dts_core.spice
.include spice/channel.spice
.include spice/busload.spice

* SUPPLIES
vdda vdda 0 {vdd}
vpixa vddpixa 0 {vddpix}
vgha vgha 0 {vgh}
iibcol vddpixa ibcol 2u
iibamp vdda ibamp 10u

* REFERENCES
vvcm vcm_s 0 0.05
rvcm vcm_s vcm 1k
vvref vref_s 0 0.2
rvref vref_s vref 1k
vvtst vtst_s 0 0.05
rvtst vtst_s vtst 1k

* COLUMN
* The pixel is left out of the figure, so the column is a quiet source at the
* follower's output resistance.
vcolumn colsrc 0 dc 0.8 ac 1
rcolumn colsrc col 20k noisy=0

* SWITCH STATES
* Each control is a static level through 1 kOhm; alterparam sets the state.
.param gpre=0 gshs=0 gshr=0 gxbar=0 gsb=0 gbs=0 gbr=0 gbsp=0 gbrn=0
.param gnrst=0 gprst=0 gsl=0 gtst=0 gen=0
vpre pre_s 0 {gpre*vdd}
vshs shs_s 0 {gshs*vdd}
vshr shr_s 0 {gshr*vdd}
vxbar xbar_s 0 {gxbar*vdd}
vsb sb_s 0 {gsb*vdd}
vbs bs_s 0 {gbs*vdd}
vbr br_s 0 {gbr*vdd}
vbsp bsp_s 0 {gbsp*vdd}
vbrn brn_s 0 {gbrn*vdd}
vnrst nrst_s 0 {gnrst*vdd}
vprst prst_s 0 {gprst*vdd}
vsl sl_s 0 {gsl*vdd}
vtst tst_s 0 {gtst*vdd}
ven en_s 0 {gen*vdd}
rpre pre_s pre 1k
rshs shs_s shs 1k
rshr shr_s shr 1k
rxbar xbar_s xbar 1k
rsb sb_s sb 1k
rbs bs_s bs 1k
rbr br_s br 1k
rbsp bsp_s bsp 1k
rbrn brn_s brn 1k
rnrst nrst_s nrst 1k
rprst prst_s prst 1k
rsl sl_s sl 1k
rtst tst_s tst 1k
ren en_s en 1k

* CHANNEL AND BUS
xch vdda 0 vddpixa vgha ibcol ibamp col bus vcm vref vtst
+ pre shs shr xbar sb bs br bsp brn nrst prst sl tst en channel
xbusload bus vdda 0 busload

* OPERATING POINT HOLDERS
* The islands float once their resets open, so 1 GOhm noiseless paths give them a
* DC level (P at VREF, N from the bus) with no effect above 100 kHz.
rholdp xch.xcore.p vref 1g noisy=0
rholdn xch.xcore.n bus 1g noisy=0

* CHARGE PROBES
* a unit AC current into P and out of N, open at DC and quiet in .noise
iprobep 0 xch.xcore.p dc 0 ac 1
iproben xch.xcore.n 0 dc 0 ac 1

.control
set num_threads=1
let twopi = 2 * 3.14159265358979
let fprobe = 1e6

* CS AND CR SAMPLING
* bottom-plate sampling: the charge frozen when BS or BR opens is set by the
* voltage across the capacitor, which is already the input quantity
alterparam gshs=1 gbs=1 gbr=1 gnrst=1 gprst=1 gsl=1
reset
noise v(xch.ts, xch.xcore.xnet.sp) vcolumn dec 10 100k 100g
let cs_sampling = onoise_total
setplot const
let cs_sampling = noise2.cs_sampling
alterparam gshs=0 gshr=1
reset
noise v(xch.tr, xch.xcore.xnet.sn) vcolumn dec 10 100k 100g
let cr_sampling = onoise_total
setplot const
let cr_sampling = noise4.cr_sampling

* TRANSFER OF ISLAND CHARGE
* charge difference qP - qN to the bus in the D1 state
alterparam gshr=0 gbs=0 gbr=0 gnrst=0 gprst=0 gsl=0 gbsp=1 gbrn=1 gxbar=1 gsb=1 gen=1
reset
ac lin 1 1meg 1meg
let transfer = mag(v(bus)) * twopi * fprobe / 2
setplot const
let transfer = ac1.transfer

* AMPLIFIER AND TRANSFER SWITCHES
* noise on the bus at the end of the slot, once in D1 and once in D2
noise v(bus) vcolumn dec 10 100k 100g
let slot = onoise_total / 2
setplot const
let slot = noise6.slot

* D1 ISLAND RESET
* C_dm is the differential capacitance of the islands with their resets open
alterparam gsb=0 gen=0 gbsp=0 gbrn=0 gxbar=0
reset
ac lin 1 1meg 1meg
let cdm1 = 1 / (twopi * fprobe * mag(v(xch.xcore.p) - v(xch.xcore.n)))
setplot const
let cdm1 = ac2.cdm1
alterparam gnrst=1 gprst=1 gsl=1
reset
noise v(xch.xcore.p, xch.xcore.n) vcolumn dec 10 100k 100g
let vdm1 = onoise_total
setplot const
let vdm1 = noise8.vdm1

* D2 ISLAND RESET
* tops tied and bottoms connected, so CS and CR in series join the islands
alterparam gbsp=1 gbrn=1 gxbar=1 gnrst=0 gprst=0
reset
ac lin 1 1meg 1meg
let cdm2 = 1 / (twopi * fprobe * mag(v(xch.xcore.p) - v(xch.xcore.n)))
setplot const
let cdm2 = ac3.cdm2
alterparam gnrst=1 gprst=1
reset
noise v(xch.xcore.p, xch.xcore.n) vcolumn dec 10 100k 100g
let vdm2 = onoise_total
setplot const
let vdm2 = noise10.vdm2

* INPUT-REFERRED SUM
* frozen charge difference is 2 C_dm v_dm; the channel gain of 2 refers the bus to the input
let reset1 = 2 * cdm1 * vdm1 * transfer / 2
let reset2 = 2 * cdm2 * vdm2 * transfer / 2
let slots = sqrt(2) * slot
let total = sqrt(cs_sampling^2 + cr_sampling^2 + reset1^2 + reset2^2 + slots^2)
let cs_uv = 1e6 * cs_sampling
let cr_uv = 1e6 * cr_sampling
let d1_reset_uv = 1e6 * reset1
let d2_reset_uv = 1e6 * reset2
let slots_uv = 1e6 * slots
let input_uv = 1e6 * total
let cdm1_ff = 1e15 * cdm1
let cdm2_ff = 1e15 * cdm2
let cf_ff = 1e15 / transfer
echo "cs_sampling_uv = $&cs_uv"
echo "cr_sampling_uv = $&cr_uv"
echo "d1_reset_uv = $&d1_reset_uv"
echo "d2_reset_uv = $&d2_reset_uv"
echo "amplifier_slots_uv = $&slots_uv"
echo "island_dm_d1_ff = $&cdm1_ff"
echo "island_dm_d2_ff = $&cdm2_ff"
echo "charge_to_bus_ff = $&cf_ff"
echo "input_uv = $&input_uv"
.endc
.end
