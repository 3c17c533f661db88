v {xschem version=3.4.8RC file_version=1.3}
G {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDPIX dir=inout}
L 4 80 0 100 0 {}
T {VDDPIX} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RESET dir=in}
L 4 -100 20 -80 20 {}
T {RESET} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SEL dir=in}
L 4 -100 40 -80 40 {}
T {SEL} -75 34 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=FD dir=inout}
L 4 80 60 100 60 {}
T {FD} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=COL dir=out}
L 4 80 80 100 80 {}
T {COL} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
L 4 80 100 100 100 {}
T {VSS} 75 94 0 1 0.2 0.2 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
