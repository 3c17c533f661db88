* DTS core: amplifier and its capacitor network, the block that is drawn

.subckt dts_core TS TR BUS VCM VREF VTST BS BR BSP BRN NRST PRST SL SB TST EN CCEN IBAMP VDD VSS
xnet TS TR P N BUS VCM VREF VTST BS BR BSP BRN NRST PRST SL SB TST VDD VSS dtsnet
xamp VDD VSS IBAMP P N BUS EN CCEN dts_amp

* WIRE ESTIMATES
* island to amplifier gate runs, about 30 um of metal 2 each
xwp P VSS cparasitic c=5f
xwn N VSS cparasitic c=5f
* island nets across the capacitor array to their switches, about 100 um of metal 2 each
xislandp P VSS cparasitic c=20f
xislandn N VSS cparasitic c=20f
.ends dts_core
