* One channel held in a static switch state, for the noise bench and the model's AC, noise and DC probes

.include spice/channel.spice
.include spice/busload.spice

* CHANNEL WITHOUT LEVEL SHIFTERS
* the sampler, the core and the wire estimates of the channel, with the hv gates as ports
.subckt direct_channel VDD VSS IBAMP COL BUS VCM VREF VTST
+ SHS SHR XBAR SB CCEN BS BR BSP BRN NRST PRST SL TST TROW EN
xsample COL SHS SHR XBAR TS TR VSS sampler
xcore TS TR BUS VCM VREF VTST BS BR BSP BRN NRST PRST SL SB TST TROW EN CCEN IBAMP VDD VSS dts_core
xwts TS VSS cparasitic c=6f
xwtr TR VSS cparasitic c=6f
.ends direct_channel

* Each copy takes its switch state and its DC paths as parameters. A path of 1e15 Ohm is
* open. The paths are noiseless, so that .noise sees only the channel. TROW is low unless
* gtrow is set, so every copy is in a normal row, with the test capacitors shorted onto
* their islands.
* With shifters=0 the hv gates (SHS, SHR, XBAR, SB, BSP, BRN and the Cc switch) are driven
* straight from VGH. The model's decks take it, because through the level shifters' latches
* their operating point failed at slow_cold and fell back to a transient one.
.subckt static_channel bus plevel params: shifters=1 colac=0
+ gpre=0 gshs=0 gshr=0 gxbar=0 gsb=0 gbs=0 gbr=0 gbsp=0 gbrn=0 gnrst=0 gprst=0 gsl=0 gtst=0
+ gtrow=0 gen=0 rnbus=1e15 rngnd=1e15 rnvcm=1e15 rbusref=1e15 rbottom=1e15 rcctop=1e15
.param hv={shifters ? vdd : vgh}

* SUPPLIES
vdda vdda 0 {vdd}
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
vcolumn colsrc 0 dc 0.8 ac {colac}
rcolumn colsrc col 20k

* SWITCH STATES
* Each control is a static level through 1 kOhm.
vshs shs_s 0 {gshs*hv}
vshr shr_s 0 {gshr*hv}
vxbar xbar_s 0 {gxbar*hv}
vsb sb_s 0 {gsb*hv}
vbs bs_s 0 {gbs*vdd}
vbr br_s 0 {gbr*vdd}
vbsp bsp_s 0 {gbsp*hv}
vbrn brn_s 0 {gbrn*hv}
vnrst nrst_s 0 {gnrst*vdd}
vprst prst_s 0 {gprst*vdd}
vsl sl_s 0 {gsl*vdd}
vtst tst_s 0 {gtst*vdd}
vtrow trow_s 0 {gtrow*vdd}
ven en_s 0 {gen*vdd}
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
* the channel as built, or without its level shifters and column bias
.if (shifters)
vpixa vddpixa 0 {vddpix}
vgha vgha 0 {vgh}
iibcol vddpixa ibcol 2u
vpre pre_s 0 {gpre*vdd}
rpre pre_s pre 1k
xch vdda 0 vddpixa vgha ibcol ibamp col bus vcm vref vtst
+ pre shs shr xbar sb bs br bsp brn nrst prst sl tst trow en channel
.else
vccen ccen_s 0 {gen*vgh}
rccen ccen_s ccen 1k
xch vdda 0 ibamp col bus vcm vref vtst
+ shs shr xbar sb ccen bs br bsp brn nrst prst sl tst trow en direct_channel
.endif
xbusload bus vdda 0 busload

* DC PATHS
* The islands and the tied tops float once their switches open. P is held at plevel and
* the tops at VCM. N is held either from the bus by a divider, which sets the output
* level of the closed loop, or at VCM when the loop is open. At 1 GOhm the off switches'
* leakage took P to 0.37 V and the bus to 0.07 V at fast_hot, which starved the output
* stage and read the amplifier's noise 22 % low. At 100 MOhm the paths shape the islands'
* response only below about 5 kHz, far under the noise band.
rholdp xch.xcore.p plevel 100meg noisy=0
rholdts xch.ts vcm 100meg noisy=0
rholdtr xch.tr vcm 100meg noisy=0
rnbus bus xch.xcore.n {rnbus} noisy=0
rngnd xch.xcore.n 0 {rngnd} noisy=0
rnvcm xch.xcore.n vcm {rnvcm} noisy=0
rbusref bus vref {rbusref} noisy=0

* With the island switches open, the bottom plates SP and SN and the Cc switch's far side
* float as well, and at slow_cold their leakage was too small to give an operating point.
* The nets are named as in the extraction of the drawn core.
rholdsp xch.xcore.xnet_sp vcm {rbottom} noisy=0
rholdsn xch.xcore.xnet_sn vcm {rbottom} noisy=0
rholdcc xch.xcore.xamp_xfold_cctop bus {rcctop} noisy=0
.ends static_channel
