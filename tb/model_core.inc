* One channel held in a static switch state, for the model's AC, noise and DC probes

.include spice/channel.spice
.include spice/busload.spice

* Each copy takes its switch state and its DC paths as parameters. A path of 1e15 Ohm
* is open. The paths are noiseless, so that .noise sees only the channel.
.subckt model_channel bus plevel params: gshs=0 gshr=0 gxbar=0 gsb=0 gbs=0 gbr=0 gbsp=0
+ gbrn=0 gnrst=0 gprst=0 gsl=0 gtst=0 gen=0 rnbus=1e15 rngnd=1e15 rnvcm=1e15 rbusref=1e15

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
vcolumn colsrc 0 0.8
rcolumn colsrc col 20k

* SWITCH STATES
vpre pre_s 0 0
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

* DC PATHS
* The islands and the tied tops float in every state used here. P and the tops are
* held at plevel and VCM; N is held either from the bus by a divider, which sets the
* output level of the closed loop, or at VCM when the loop is open. 100 MOhm paths
* keep the off switches' leakage from moving the operating point.
rholdp xch.xcore.p plevel 100meg noisy=0
rholdts xch.ts vcm 100meg noisy=0
rholdtr xch.tr vcm 100meg noisy=0
rnbus bus xch.xcore.n {rnbus} noisy=0
rngnd xch.xcore.n 0 {rngnd} noisy=0
rnvcm xch.xcore.n vcm {rnvcm} noisy=0
rbusref bus vref {rbusref} noisy=0
.ends model_channel
