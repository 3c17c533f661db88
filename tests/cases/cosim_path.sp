* The sequencer in d_cosim, loaded by a file name with a capital letter

* Run it in a folder that holds the 2-column sequencer as Sequencer.vvp (a link to
* build/seq2.vvp). ngspice lowers the case of the path in sim_args, so Icarus looks for
* ./sequencer.vvp, finds no file and d_cosim comes up with no ports: the log reads
* "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 4/0".

* CLOCK AND RESET
vclk clk_s 0 pulse(0 1.2 5n 100p 100p 4.9n 10n)
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 42n 0 42.2n 1.2)
rrstn rstn_s rstn 50
rtest test 0 1k
rlast last 0 1k

* SEQUENCER
abridge [last test rstn clk] [dlast dtest drstn dclk] bridge
alogic [dlast dtest drstn dclk] [dpre dsel dreset dshs dshr dxbar dbs dbr dbsp dbrn dnrst dprst
+ dsl dsb den dtst dtrow dd1v dd2v ddump] sequencer
.model bridge adc_bridge in_low=0.6 in_high=0.6
.model sequencer d_cosim simulation="ivlng" sim_args=["./Sequencer.vvp"]

.control
set num_threads=1
tran 1n 2u
eprint dpre > pre.txt
.endc
.end
