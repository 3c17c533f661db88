v {xschem version=3.4.8RC file_version=1.3}
G {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
L 4 80 0 100 0 {}
T {VDD} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=IBAMP dir=in}
L 4 80 40 100 40 {}
T {IBAMP} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VBN dir=out}
L 4 80 60 100 60 {}
T {VBN} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VBP dir=out}
L 4 80 80 100 80 {}
T {VBP} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VBCP dir=out}
L 4 80 100 100 100 {}
T {VBCP} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=VBCN dir=out}
L 4 80 120 100 120 {}
T {VBCN} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=VBFP dir=out}
L 4 80 140 100 140 {}
T {VBFP} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=VBFN dir=out}
L 4 80 160 100 160 {}
T {VBFN} 75 154 0 1 0.2 0.2 {}
T {@symname} -60 185 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
