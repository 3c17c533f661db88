* Input-referred noise of D1 - D2, an estimate from .noise and island equipartition in each sampling, reset and transfer state, with the amplifier's bus density weighted for the strobe gap

.include tb/static_channel.inc

* CHANNEL
* The control levels are parameters, which alterparam sets for each state. The divider
* from the bus holds N at VCM with the bus near 0.5 V, mid-range.
.param gpre=0 gshs=0 gshr=0 gxbar=0 gsb=0 gbs=0 gbr=0 gbsp=0 gbrn=0
.param gnrst=0 gprst=0 gsl=0 gtst=0 gtrow=0 gen=0
vplevel plevel 0 0.12
x1 bus plevel static_channel shifters=1 colac=1 rnbus=316meg rngnd=100meg
+ gpre={gpre} gshs={gshs} gshr={gshr} gxbar={gxbar} gsb={gsb} gbs={gbs} gbr={gbr} gbsp={gbsp}
+ gbrn={gbrn} gnrst={gnrst} gprst={gprst} gsl={gsl} gtst={gtst} gtrow={gtrow} gen={gen}

* CHARGE PROBES
* a unit AC current into P and out of N, open at DC and quiet in .noise
iprobep 0 x1.xch.xcore.p dc 0 ac 1
iproben x1.xch.xcore.n 0 dc 0 ac 1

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
noise v(x1.xch.ts, x1.xch.xcore.xnet_sp) v.x1.vcolumn dec 10 100k 100g
set cs_sampling = "$&onoise_total"
destroy all

* CR SAMPLING
foreach setting $sample_reset
  alterparam $setting
end
reset
noise v(x1.xch.tr, x1.xch.xcore.xnet_sn) v.x1.vcolumn dec 10 100k 100g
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
noise v(bus) v.x1.vcolumn dec 10 100k 100g 1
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
let cdm = 1 / (2 * pi * 1e6 * mag(v(x1.xch.xcore.p) - v(x1.xch.xcore.n)))
set cdm1 = "$&cdm"
destroy all

foreach setting $d2_release
  alterparam $setting
end
reset
ac lin 1 1meg 1meg
let cdm = 1 / (2 * pi * 1e6 * mag(v(x1.xch.xcore.p) - v(x1.xch.xcore.n)))
set cdm2 = "$&cdm"
let kt = 1.380649e-23 * (@r.x1.rvcm[temp] + 273.15)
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
