v {xschem version=3.4.8RC file_version=1.3}
G {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 380 80 380 {}
L 4 -80 -20 -80 380 {}
L 4 80 -20 80 380 {}
B 5 97.5 -2.5 102.5 2.5 {name=TS dir=inout}
L 4 80 0 100 0 {}
T {TS} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=TR dir=inout}
L 4 80 20 100 20 {}
T {TR} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=P dir=inout}
L 4 80 40 100 40 {}
T {P} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=N dir=inout}
L 4 80 60 100 60 {}
T {N} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=BUS dir=inout}
L 4 80 80 100 80 {}
T {BUS} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VCM dir=inout}
L 4 80 100 100 100 {}
T {VCM} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=VREF dir=inout}
L 4 80 120 100 120 {}
T {VREF} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=VTST dir=inout}
L 4 80 140 100 140 {}
T {VTST} 75 134 0 1 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=BS dir=in}
L 4 -100 160 -80 160 {}
T {BS} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=BR dir=in}
L 4 -100 180 -80 180 {}
T {BR} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=BSP dir=in}
L 4 -100 200 -80 200 {}
T {BSP} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=BRN dir=in}
L 4 -100 220 -80 220 {}
T {BRN} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=NRST dir=in}
L 4 -100 240 -80 240 {}
T {NRST} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=PRST dir=in}
L 4 -100 260 -80 260 {}
T {PRST} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=SL dir=in}
L 4 -100 280 -80 280 {}
T {SL} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=SB dir=in}
L 4 -100 300 -80 300 {}
T {SB} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=TST dir=in}
L 4 -100 320 -80 320 {}
T {TST} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=TROW dir=in}
L 4 -100 340 -80 340 {}
T {TROW} -75 334 0 0 0.2 0.2 {}
B 5 97.5 337.5 102.5 342.5 {name=VDD dir=inout}
L 4 80 340 100 340 {}
T {VDD} 75 334 0 1 0.2 0.2 {}
B 5 97.5 357.5 102.5 362.5 {name=VSS dir=inout}
L 4 80 360 100 360 {}
T {VSS} 75 354 0 1 0.2 0.2 {}
T {@symname} -40 385 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
