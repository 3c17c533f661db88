* SEQUENCER, 2-COLUMN BUS
.subckt seqio CLK RSTN TEST LAST VDD VSS PRE SEL RESET SHS SHR XBAR BS BR BSP BRN NRST PRST SL SB EN TST TROW D1V D2V DUMP
abridge [LAST TEST RSTN CLK] [dlast dtest drstn dclk] seqio_adc
alogic [dlast dtest drstn dclk] [dpre dsel dreset dshs dshr dxbar dbs dbr dbsp dbrn dnrst dprst dsl dsb den dtst dtrow dd1v dd2v ddump] seqio_logic
adrive [dpre dsel dreset dshs dshr dxbar dbs dbr dbsp dbrn dnrst dprst dsl dsb den dtst dtrow dd1v dd2v ddump]
+ [apre asel areset ashs ashr axbar abs abr absp abrn anrst aprst asl asb aen atst atrow ad1v ad2v adump] seqio_dac
xpre PRE apre VDD VSS sg13g2_buf_2
xsel SEL asel VDD VSS sg13g2_buf_2
xreset RESET areset VDD VSS sg13g2_buf_2
xshs SHS ashs VDD VSS sg13g2_buf_2
xshr SHR ashr VDD VSS sg13g2_buf_2
xxbar XBAR axbar VDD VSS sg13g2_buf_2
xbs BS abs VDD VSS sg13g2_buf_2
xbr BR abr VDD VSS sg13g2_buf_2
xbsp BSP absp VDD VSS sg13g2_buf_2
xbrn BRN abrn VDD VSS sg13g2_buf_2
xnrst NRST anrst VDD VSS sg13g2_buf_2
xprst PRST aprst VDD VSS sg13g2_buf_2
xsl SL asl VDD VSS sg13g2_buf_2
xsb SB asb VDD VSS sg13g2_buf_2
xen EN aen VDD VSS sg13g2_buf_2
xtst TST atst VDD VSS sg13g2_buf_2
xtrow TROW atrow VDD VSS sg13g2_buf_2
xd1v D1V ad1v VDD VSS sg13g2_buf_2
xd2v D2V ad2v VDD VSS sg13g2_buf_2
xdump DUMP adump VDD VSS sg13g2_buf_2
* One threshold at half the supply: a band between in_low and in_high reads as
* unknown, and a time point inside a clock edge then gives the sequencer two
* rising edges (0 to x, x to 1) and an extra tick.
.model seqio_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seqio_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.ends seqio
