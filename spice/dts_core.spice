* DTS core: amplifier and its capacitor network, the block that is drawn
* Its wiring comes from the extraction of layout/dts_core.tcl, so it carries no estimates.

.subckt dts_core TS TR BUS VCM VREF VTST BS BR BSP BRN NRST PRST SL SB TST TROW EN CCEN IBAMP VDD VSS
xnet TS TR P N BUS VCM VREF VTST BS BR BSP BRN NRST PRST SL SB TST TROW VDD VSS dtsnet
xamp VDD VSS IBAMP P N BUS EN CCEN dts_amp
.ends dts_core
