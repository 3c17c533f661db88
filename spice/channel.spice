* Column readout channel

.subckt channel VDD VSS VDDPIX VGH IBCOL IBAMP COL BUS VCM VREF VTST
+ PRE SHS SHR XBAR SB BS BR BSP BRN NRST PRST SL TST TROW EN

* LEVEL SHIFTERS
xlspre VDD VGH PRE pre_h VSS lvlshift
xlsshs VDD VGH SHS shs_h VSS lvlshift
xlsshr VDD VGH SHR shr_h VSS lvlshift
xlsxbar VDD VGH XBAR xbar_h VSS lvlshift
xlssb VDD VGH SB sb_h VSS lvlshift
xlscc VDD VGH EN ccen_h VSS lvlshift
xlsbsp VDD VGH BSP bsp_h VSS lvlshift
xlsbrn VDD VGH BRN brn_h VSS lvlshift

* COLUMN
xbias VDDPIX IBCOL pre_h COL VSS colbias
xsample COL shs_h shr_h xbar_h TS TR VSS sampler

* CORE
xcore TS TR BUS VCM VREF VTST BS BR bsp_h brn_h NRST PRST SL sb_h TST TROW EN ccen_h IBAMP VDD VSS dts_core

* WIRE ESTIMATES
* sampler to capacitor tops, about 40 um of metal 3 each
xwts TS VSS cparasitic c=6f
xwtr TR VSS cparasitic c=6f
.ends channel
