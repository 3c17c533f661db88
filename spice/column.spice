* Column of 256 rows: the selected 2T pixel, the other 255 rows lumped, and the column wire

.subckt column VDDPIX RESET SEL FD COL VSS

* SELECTED ROW
Xpixel VDDPIX RESET SEL FD COL VSS pixel2t

* IDLE ROWS
* FDIDLE floats at the level that SEL low leaves on a dark, reset floating diffusion. No DC
* path defines it, so it starts at 0.90 V, the highest fd_idle_v that the colbias bench
* printed over the four corners (fast_hot), where the idle followers are closest to
* conducting. The select capacitors behind the kit's series resistor need their own ic, and
* the node .ic sets the photodiode junctions: left at 0 V they stalled the fast_hot
* transients at picosecond steps during the supply ramp.
.ic v(FDIDLE)=0.90
Xidlefollower VDDPIX FDIDLE COL VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=255
Xidlereset VDDPIX VSS FDIDLE VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=255
Xidleselect FDIDLE VSS cap_cmim w=2.6u l=2.6u m=255 ic=0.90
Xidlediode VSS FDIDLE dantenna l=3.5u w=3.5u m=255

* COLUMN WIRE
* 256 rows at 6.3 um pitch make 1.6 mm of metal 2 at about 0.2 fF/um.
Xwire COL VSS cparasitic c=320f

.ends column
