* extracted core in Magic's naming, cut down to the DTS network and two amplifier devices
.subckt dts_core TS TR BUS VCM VREF VTST BS BR BSP BRN NRST PRST SL SB TST TROW EN CCEN IBAMP VDD VSS
X1 xnet_sp TS cap_cmim l=9.95u w=9.95u
X2 xnet_sp TS cap_cmim l=9.95u w=9.95u
X3 xnet_sn TR cap_cmim l=9.95u w=9.95u
X4 xnet_sn TR cap_cmim l=9.95u w=9.95u
X5 n xnet_fb cap_cmim l=9.95u w=9.95u
X6 p VREF cap_cmim l=9.95u w=9.95u
X7 p xnet_t cap_cmim l=9.95u w=9.95u
X8 n xnet_tn cap_cmim l=9.95u w=9.95u
X10 xamp_xfold_cctop xamp_xfold_f2 cap_cmim l=48.2u w=48.2u
X11 TS VSS cap_cmim l=8.2u w=8.2u
X12 TR VSS cap_cmim l=8.2u w=8.2u
X13 VSS VSS cap_cmim l=9.95u w=9.95u
X20 xamp_xfold_f2 p xamp_xfold_tail xamp_xfold_tail sg13_lv_pmos w=3.5u l=0.13u
X21 xamp_xfold_tail p xamp_xfold_f2 xamp_xfold_tail sg13_lv_pmos w=3.5u l=0.13u
X22 xamp_xfold_tail xamp_vbp VDD VDD sg13_lv_pmos w=4u l=0.5u
X23 VDD xamp_vbp xamp_xfold_tail VDD sg13_lv_pmos w=4u l=0.5u
X24 VDD xamp_vbp xamp_xfold_tail VDD sg13_lv_pmos w=4u l=0.5u
X25 p PRST VCM VSS sg13_lv_nmos w=0.8u l=0.13u
X26 xnet_sp BS VCM VSS sg13_lv_nmos w=0.5u l=0.13u
X27 xnet_sp BSP p VSS sg13_lv_nmos w=6u l=0.13u
X28 xnet_t xnet_trowb p VSS sg13_lv_nmos w=0.3u l=0.13u
X29 xnet_tn xnet_trowb n VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 xnet_sp TS 4f
Cw1 p n 16f
Cw2 TR p 1f
Cw3 TR xnet_sn 3f
Cw4 TR VSS 20f
Cw5 TS TR 16f
Cw6 n xnet_fb 2f
Cw7 p BUS 1.5f
Cw8 xnet_sp VSS 17f
Cw9 TR BUS 0.5f
Cw10 xnet_t VSS 2f
Cw11 xnet_t p 0.7f
Cw12 xnet_tn n 0.4f
Cw13 xnet_tn VSS 1.2f
Cw14 xnet_t n 0.3f
.ends dts_core
