* Input-referred noise of D1 - D2, an estimate from .noise and island equipartition in each sampling, reset and transfer state, with the amplifier's bus density weighted for the strobe gap

.include spice/channel.spice
.include spice/busload.spice

* SUPPLIES
vdda vdda 0 {vdd}
vpixa vddpixa 0 {vddpix}
vgha vgha 0 {vgh}
iibcol vddpixa ibcol 2u
iibamp vdda ibamp 10u

* REFERENCES
vvcm vcm_s 0 0.12
rvcm vcm_s vcm 1k
vvref vref_s 0 0.2
rvref vref_s vref 1k
vvtst vtst_s 0 0.05
rvtst vtst_s vtst 1k

* COLUMN
* The pixel's own noise is left out: the column is its follower's output
* resistance, whose thermal noise sets the kT/C of each sample.
vcolumn colsrc 0 dc 0.8 ac 1
rcolumn colsrc col 20k

* SWITCH STATES
* Each control is a static level through 1 kOhm; alterparam sets the state.
.param gpre=0 gshs=0 gshr=0 gxbar=0 gsb=0 gbs=0 gbr=0 gbsp=0 gbrn=0
.param gnrst=0 gprst=0 gsl=0 gtst=0 gtrow=0 gen=0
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
vtrow trow_s 0 {gtrow*vdd}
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
rtrow trow_s trow 1k
ren en_s en 1k

* CHANNEL AND BUS
xch vdda 0 vddpixa vgha ibcol ibamp col bus vcm vref vtst
+ pre shs shr xbar sb bs br bsp brn nrst prst sl tst trow en channel
xbusload bus vdda 0 busload

* OPERATING POINT HOLDERS
* The islands and the tied tops float once their switches open, so noiseless paths give
* them a DC level: P and the tops at VCM, and N through a divider from the bus that puts
* the bus near 0.5 V, mid-range, with N at VCM. At 1 GOhm the off switches' leakage took
* P to 0.37 V and the bus to 0.07 V at fast_hot, which starved the output stage and read
* the amplifier's noise 22 % low. At 100 MOhm the paths shape the islands' response only
* below about 5 kHz, far under the band.
rholdp xch.xcore.p vcm 100meg noisy=0
rnbus bus xch.xcore.n 316meg noisy=0
rngnd xch.xcore.n 0 100meg noisy=0
rholdts xch.ts vcm 100meg noisy=0
rholdtr xch.tr vcm 100meg noisy=0

* CHARGE PROBES
* a unit AC current into P and out of N, open at DC and quiet in .noise
iprobep 0 xch.xcore.p dc 0 ac 1
iproben xch.xcore.n 0 dc 0 ac 1

.control
set num_threads=1

* SWITCH STATES
* alterparam takes one parameter a call, so every state lists all controls and
* is applied in a loop.
set sample_signal = ( gpre=0 gshs=1 gshr=0 gxbar=0 gsb=0 gbs=1 gbr=1 gbsp=0 gbrn=0 gnrst=1 gprst=1 gsl=1 gtst=0 gtrow=0 gen=0 )
set sample_reset = ( gpre=0 gshs=0 gshr=1 gxbar=0 gsb=0 gbs=0 gbr=1 gbsp=0 gbrn=0 gnrst=1 gprst=1 gsl=1 gtst=0 gtrow=0 gen=0 )
set slot_end = ( gpre=0 gshs=0 gshr=0 gxbar=1 gsb=1 gbs=0 gbr=0 gbsp=1 gbrn=1 gnrst=0 gprst=0 gsl=0 gtst=0 gtrow=0 gen=1 )
set d1_release = ( gpre=0 gshs=0 gshr=0 gxbar=0 gsb=0 gbs=0 gbr=0 gbsp=0 gbrn=0 gnrst=0 gprst=0 gsl=1 gtst=0 gtrow=0 gen=0 )
set d2_release = ( gpre=0 gshs=0 gshr=0 gxbar=1 gsb=0 gbs=0 gbr=0 gbsp=1 gbrn=1 gnrst=0 gprst=0 gsl=1 gtst=0 gtrow=0 gen=0 )

* CS SAMPLING
* Bottom-plate sampling freezes the charge set by the voltage across CS when BS
* opens, so that voltage is already input-referred.
foreach setting $sample_signal
  alterparam $setting
end
reset
noise v(xch.ts, xch.xcore.xnet_sp) vcolumn dec 10 100k 100g
set cs_sampling = "$&onoise_total"
destroy all

* CR SAMPLING
foreach setting $sample_reset
  alterparam $setting
end
reset
noise v(xch.tr, xch.xcore.xnet_sn) vcolumn dec 10 100k 100g
set cr_sampling = "$&onoise_total"
destroy all

* CHARGE TO BUS
* unit probe currents put qP - qN = 2 / (j w) on the islands
foreach setting $slot_end
  alterparam $setting
end
reset
ac lin 1 1meg 1meg
let transfer = mag(v(bus)) * 2 * pi * 1e6 / 2
set transfer = "$&transfer"
destroy all

* closed-loop response over the noise band, in V/C
ac dec 10 100k 100g
let transfer = mag(v(bus)) * pi * real(frequency)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata transfer.dat transfer
destroy all

* AMPLIFIER AND TRANSFER SWITCHES
* D1 and D2 end in the same state, so one run stands for both slots. The devices
* that stay biased between the strobes (first stage, floating pair, bias) give
* noise that is correlated from D1 to D2, and its low-frequency part cancels in
* the difference. measure.noise therefore weights their power density by
* 4 sin^2(pi f dt), dt being the strobe gap, and every other density by 2, as
* for two independent samples.
* The band starts at 100 kHz. The islands float for at most 200 ns before a strobe,
* so gate current into them (BSP, BRN and the pair) builds no charge over the longer
* times that a lower start would count, and below 100 kHz the weight has already
* cancelled the flicker of the biased devices.
* With one point a summary the noise1 plot keeps the spectrum of every generator.
* It is written whole, because the extracted devices are named only in
* measure.noise, with 7 decimals to keep the file small.
noise v(bus) vcolumn dec 10 100k 100g 1
set slot_bus = "$&onoise_total"
setplot noise1
set filetype=ascii
set rawfileprec=7
write slot.raw
destroy all

* ISLAND RESETS
* The frozen charge difference has variance 4 kT C_dm, from equipartition on the
* differential capacitance of the released islands. v(P,N) from .noise is not
* used because it also carries the noise of VREF, VCM, SL and the CTP switch on
* the outer plates, which moves the islands without changing their charge.
foreach setting $d1_release
  alterparam $setting
end
reset
ac lin 1 1meg 1meg
let cdm = 1 / (2 * pi * 1e6 * mag(v(xch.xcore.p) - v(xch.xcore.n)))
set cdm1 = "$&cdm"
destroy all

foreach setting $d2_release
  alterparam $setting
end
reset
ac lin 1 1meg 1meg
let cdm = 1 / (2 * pi * 1e6 * mag(v(xch.xcore.p) - v(xch.xcore.n)))
set cdm2 = "$&cdm"
let kt = 1.380649e-23 * (@rvcm[temp] + 273.15)
set kt = "$&kt"
destroy all

* RECORD
* measure.noise refers every term to the input and sums them.
echo "cs_sampling_v = $cs_sampling" > noise.kv
echo "cr_sampling_v = $cr_sampling" >> noise.kv
echo "transfer_per_f = $transfer" >> noise.kv
echo "island_dm_d1_f = $cdm1" >> noise.kv
echo "island_dm_d2_f = $cdm2" >> noise.kv
echo "kt_j = $kt" >> noise.kv
echo "slot_bus_v = $slot_bus" >> noise.kv
.endc
.end
