* The other 255 channels of the array as VCM and VREF see them, in a dark row

* HV LINE DRIVER
* A level shifter and two hv inverters, the last 255 times the level shifter's output stage,
* so that every copied gate sees the edge that its own channel's level shifter gives it.
.subckt refdrive VDD VGH IN OUT VSS
xshift VDD VGH IN shifted VSS lvlshift
xp1 bar shifted VGH VGH sg13_hv_pmos w=3u l=0.5u ng=1 m=16
xn1 bar shifted VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 m=16
xp2 OUT bar VGH VGH sg13_hv_pmos w=3u l=0.5u ng=1 m=255
xn2 OUT bar VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 m=255
.ends refdrive

.subckt refload VCM VREF VDD VGH VDDPIX IBCOL VSS PRE SEL RESET SHS SHR BS BR TROW DUMP

* GATE DRIVERS
* The copy has its own drivers, so the channel's lines keep the load of one channel.
xdrivepre VDD VGH PRE pre_h VSS refdrive
xdrivesel VDD VGH SEL sel_h VSS refdrive
xdrivereset VDD VGH RESET reset_h VSS refdrive
xdriveshs VDD VGH SHS shs_h VSS refdrive
xdriveshr VDD VGH SHR shr_h VSS refdrive
xbufferbs bs_b BS VDD VSS sg13g2_buf_8
xbufferbr br_b BR VDD VSS sg13g2_buf_8
xbuffertrow trow_b TROW VDD VSS sg13g2_buf_4
xtrowinvn trowb trow_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=255
xtrowinvp VDD trow_b trowb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=255

* PIXELS
* The selected row of every other column is dark, so the columns move only with the row's
* pre-discharge, select and reset, and their tops carry that onto VCM.
.ic v(fd)=0.3 v(fdidle)=0.90
xpixelreset VDDPIX reset_h fd VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=255
xpixelfollower VDDPIX fd col VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=255
xpixelselect fd sel_h cap_cmim w=2.6u l=2.6u m=255
xpixeldiode VSS fd dantenna l=3.5u w=3.5u m=255

* IDLE ROWS
* 255 idle pixels in each of 255 columns, as in the column model
xidlefollower VDDPIX fdidle col VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=65025
xidlereset VDDPIX VSS fdidle VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=65025
xidleselect fdidle VSS cap_cmim w=2.6u l=2.6u m=65025 ic=0.90
xidlediode VSS fdidle dantenna l=3.5u w=3.5u m=65025
xcolumnwire col VSS cparasitic c=81.6p

* COLUMN BIAS
* colbias with every device 255 times, fed with 255 times the column's bias current
xm1 a1 IBCOL VSS VSS sg13_hv_nmos w=4u l=8u ng=1 m=255
xm3 IBCOL vb a1 VSS sg13_hv_nmos w=16u l=0.6u ng=1 m=255
xm2 a2 IBCOL VSS VSS sg13_hv_nmos w=4u l=8u ng=1 m=255
xm4 col vb a2 VSS sg13_hv_nmos w=16u l=0.6u ng=1 m=255
xm6 pb IBCOL VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=255
xmp1 pb pb VDDPIX VDDPIX sg13_hv_pmos w=2u l=2u ng=1 m=255
xmp2 vb pb VDDPIX VDDPIX sg13_hv_pmos w=2u l=2u ng=1 m=255
xm5 vb vb VSS VSS sg13_hv_nmos w=0.5u l=6u ng=1 m=255
xmpre col pre_h VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=255
xcg IBCOL VSS cap_cmim w=25.8u l=25.8u m=255

* SAMPLERS
* XBAR is left out: in a dark row the tops that it ties sit within 20 mV of each other.
xshs col shs_h ts VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=255
xshr col shr_h tr VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=255
xholds ts VSS cap_cmim w=8.2u l=8.2u m=255
xholdr tr VSS cap_cmim w=8.2u l=8.2u m=255
* 6 fF of sampler wire and 34 fF of extracted top wiring a channel
xtopwires ts VSS cparasitic c=10.2p
xtopwirer tr VSS cparasitic c=10.2p

* SAMPLING CAPACITORS AND BOTTOM SWITCHES
xcs sp ts cap_cmim w=9.95u l=9.95u m=1020
xcr sn tr cap_cmim w=9.95u l=9.95u m=1020
xbs sp bs_b VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=255
xbr sn br_b VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=255
xbsp p VSS sp VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=255
xbrn n VSS sn VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=255
* 41 fF of extracted bottom wiring a channel
xbottomwires sp VSS cparasitic c=10.4p
xbottomwirer sn VSS cparasitic c=10.4p

* IDLE ISLANDS
* 247 channels hold their islands at VCM and FB at VREF. The other eight are the slot's
* channels below.
xprst p VDD VCM VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=247
xnrst n VDD VCM VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=247
xcfp p VREF cap_cmim w=9.95u l=9.95u m=494
xcf n fb cap_cmim w=9.95u l=9.95u m=494
xsl fb VDD VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=247
* 44 fF of extracted island wiring and about 20 fF of input-pair overlap a channel; the
* pair's gate-source part follows the islands with the tail and is left out
xislandwirep p VSS cparasitic c=15.8p
xislandwiren n VSS cparasitic c=15.8p
xfbwire fb VSS cparasitic c=6.9p

* TEST PLATES
* In a normal row CTP and CTN are shorted to their islands. A test row turns them to VCM,
* where the idle islands already sit, so only the switches' charge moves.
xctp p t cap_cmim w=9.95u l=9.95u m=247
xctn n tn cap_cmim w=9.95u l=9.95u m=247
xtshp t trowb p VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=247
xtshn tn trowb n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=247
xtrow t trow_b tm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=247
xtcm tm VDD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=247
xtncn tn trow_b VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=247
xtncp VCM trowb tn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=247
xtestwirep t VSS cparasitic c=5.3p
xtestwiren tn VSS cparasitic c=5.3p

* SLOT CHANNELS
* DUMP pulses in every D2 reset of the read, where the slot's channel on each of the eight
* buses resets its islands with bottoms and tied tops. In the channel's own slot one of the
* eight is the channel itself, so the copy counts one too many there.
xslotprst slotp DUMP VCM VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
xslotnrst slotn DUMP VCM VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
xslotcfp slotp VREF cap_cmim w=9.95u l=9.95u m=16
xslotcf slotn slotfb cap_cmim w=9.95u l=9.95u m=16
xslotsl slotfb VDD VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xslotcs slotp slottop cap_cmim w=9.95u l=9.95u m=32
xslotcr slotn slottop cap_cmim w=9.95u l=9.95u m=32
xslothold slottop VSS cap_cmim w=8.2u l=8.2u m=16
* island with its overlap, bottom and shorted test-plate wiring, FB and tied tops, eight
* channels
xslotwirep slotp VSS cparasitic c=1.0p
xslotwiren slotn VSS cparasitic c=1.0p
xslotwirefb slotfb VSS cparasitic c=0.22p
xslotwiretop slottop VSS cparasitic c=0.64p

* REFERENCE WIRING
* extracted in each drawn core: VCM 12 fF to VSS and 8 fF to TROWB, VREF 11 fF to VSS,
* 2 fF between them
xvcmwire VCM VSS cparasitic c=3.0p
xvcmtrow VCM trowb cparasitic c=2.1p
xvrefwire VREF VSS cparasitic c=2.7p
xvcmvref VCM VREF cparasitic c=0.53p
.ends refload
