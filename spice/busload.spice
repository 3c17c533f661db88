* Shared bus seen by the active channel: 31 idle channels, wire and next stage

.subckt busload BUS VDD VSS

* IDLE OUTPUT PAIRS
* copies of the classab output pair with EN low, gates parked at the rails
xmp BUS VDD VDD VDD sg13_lv_pmos w=12u l=1u ng=2 m=31
xmn BUS VSS VSS VSS sg13_lv_nmos w=8u l=1u ng=2 m=31

* IDLE SWITCHES
* the off SB and Cc switches face the bus with their drains, far sides taken to VSS
xsb BUS VSS VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=31
xcc BUS VSS VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=31

* WIRE AND NEXT STAGE
* sets the bus to 1.5 pF at typical with one active channel attached
xwire BUS VSS cparasitic c=1.04p
.ends busload
