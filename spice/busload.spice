* Shared bus seen by the active channel: 31 idle channels, wire and next stage

.include busload_wire.spice

.subckt busload BUS VDD VSS

* IDLE OUTPUT PAIRS
* the classab output pair with EN low, gates parked at the rails
xmp BUS VDD VDD VDD sg13_lv_pmos w=12u l=1u ng=2 m=31
xmn BUS VSS VSS VSS sg13_lv_nmos w=6u l=1u ng=2 m=31

* IDLE SWITCHES
* SB and the Cc switch are off and face the bus with their drains. Their far sides sit
* on CF and Cc, which are taken to VSS here.
xsb BUS VSS VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=31
xcc BUS VSS VSS VSS sg13_hv_nmos w=12u l=0.6u ng=1 m=31

* IDLE WIRING
* Each idle channel also brings the wiring of BUS inside its drawn core, to VSS and to
* every other net of the core, all quiet in an idle channel. The total for the 31 idle
* channels comes from the extraction of the drawn core.
xidlewire BUS VSS idle_bus_wiring

* WIRE
* 32 channels at the 6.3 um column pitch make 200 um of metal 4, and the run to the
* next stage about 100 um more, at about 0.2 fF/um.
xwire BUS VSS cparasitic c=60f

* NEXT STAGE
* sampling capacitor of the stage that reads the bus, the rest of the 1.5 pF bus at typ
xnext BUS VSS cap_cmim w=7.4u l=7.4u m=1
.ends busload
