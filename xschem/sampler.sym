v {xschem version=3.4.8RC file_version=1.3}
G {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 97.5 -2.5 102.5 2.5 {name=COL dir=inout}
L 4 80 0 100 0 {}
T {COL} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SHS dir=in}
L 4 -100 20 -80 20 {}
T {SHS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SHR dir=in}
L 4 -100 40 -80 40 {}
T {SHR} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=XBAR dir=in}
L 4 -100 60 -80 60 {}
T {XBAR} -75 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=TS dir=inout}
L 4 80 80 100 80 {}
T {TS} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=TR dir=inout}
L 4 80 100 100 100 {}
T {TR} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
L 4 80 120 100 120 {}
T {VSS} 75 114 0 1 0.2 0.2 {}
T {@symname} -40 145 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
