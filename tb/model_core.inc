* One channel held in a static switch state, for the model's AC, noise and DC probes

.include spice/busload.spice

* Each copy takes its switch state and its DC paths as parameters. A path of 1e15 Ohm
* is open. The paths are noiseless, so that .noise sees only the channel. The hv gates
* (SHS, SHR, XBAR, SB and the Cc switch) are driven straight from VGH: through the level
* shifters' latches the operating point failed at slow_cold and fell back to a transient
* one. TROW is low unless gtrow is set, so every copy is in a normal row, with the test
* capacitors shorted onto their islands.
.subckt model_channel bus plevel params: gshs=0 gshr=0 gxbar=0 gsb=0 gbs=0 gbr=0 gbsp=0
+ gbrn=0 gnrst=0 gprst=0 gsl=0 gtst=0 gtrow=0 gen=0 rnbus=1e15 rngnd=1e15 rnvcm=1e15
+ rbusref=1e15 rbottom=1e15 rcctop=1e15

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
* SHS and SHR are off in every state used here, so the column is a held level.
vcolumn colsrc 0 0.8
rcolumn colsrc col 20k

* SWITCH STATES
vshs shs_s 0 {gshs*vgh}
vshr shr_s 0 {gshr*vgh}
vxbar xbar_s 0 {gxbar*vgh}
vsb sb_s 0 {gsb*vgh}
vccen ccen_s 0 {gen*vgh}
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
rshs shs_s shs 1k
rshr shr_s shr 1k
rxbar xbar_s xbar 1k
rsb sb_s sb 1k
rccen ccen_s ccen 1k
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

* SAMPLER, CORE AND BUS
xsample col shs shr xbar ts tr 0 sampler
xcore ts tr bus vcm vref vtst bs br bsp brn nrst prst sl sb tst trow en ccen ibamp vdda 0 dts_core
xbusload bus vdda 0 busload

* WIRE ESTIMATES
* sampler to capacitor tops, as in the channel
xwts ts 0 cparasitic c=6f
xwtr tr 0 cparasitic c=6f

* DC PATHS
* The islands and the tied tops float in every state used here. P and the tops are
* held at plevel and VCM; N is held either from the bus by a divider, which sets the
* output level of the closed loop, or at VCM when the loop is open. 100 MOhm paths
* keep the off switches' leakage from moving the operating point.
rholdp xcore.p plevel 100meg noisy=0
rholdts ts vcm 100meg noisy=0
rholdtr tr vcm 100meg noisy=0
rnbus bus xcore.n {rnbus} noisy=0
rngnd xcore.n 0 {rngnd} noisy=0
rnvcm xcore.n vcm {rnvcm} noisy=0
rbusref bus vref {rbusref} noisy=0

* With the island switches open, the bottom plates SP and SN and the Cc switch's far side
* float as well, and at slow_cold their leakage was too small to give an operating point.
* The nets are named as in the extraction of the drawn core.
rholdsp xcore.xnet_sp vcm {rbottom} noisy=0
rholdsn xcore.xnet_sn vcm {rbottom} noisy=0
rholdcc xcore.xamp_xfold_cctop bus {rcctop} noisy=0
.ends model_channel
