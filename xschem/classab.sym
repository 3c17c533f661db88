v {xschem version=3.4.8RC file_version=1.3}
G {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
L 4 80 0 100 0 {}
T {VDD} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=XP dir=in}
L 4 80 40 100 40 {}
T {XP} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=XN dir=in}
L 4 80 60 100 60 {}
T {XN} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VBFP dir=in}
L 4 80 80 100 80 {}
T {VBFP} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VBFN dir=in}
L 4 80 100 100 100 {}
T {VBFN} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=EN dir=in}
L 4 80 120 100 120 {}
T {EN} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=OUT dir=out}
L 4 80 140 100 140 {}
T {OUT} 75 134 0 1 0.2 0.2 {}
T {@symname} -60 165 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
