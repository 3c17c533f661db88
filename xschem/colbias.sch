v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDDPIX}
C {ipin.sym} -400 40 0 0 {name=p1 lab=IBCOL}
C {ipin.sym} -400 80 0 0 {name=p2 lab=PRE}
C {opin.sym} -400 120 0 0 {name=p3 lab=COL}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p5 lab=A1}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=IBCOL}
C {lab_pin.sym} 20 30 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=p8 lab=VSS}
T {input, long and narrow for a low gm at 2 uA, Vdsat about 0.2 V} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M3 w=16u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p9 lab=IBCOL}
C {lab_pin.sym} 180 0 0 0 {name=p10 lab=VB}
C {lab_pin.sym} 220 30 0 0 {name=p11 lab=A1}
C {lab_pin.sym} 220 0 0 0 {name=p12 lab=VSS}
T {input cascode, matches M4} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 w=4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p13 lab=A2}
C {lab_pin.sym} 380 0 0 0 {name=p14 lab=IBCOL}
C {lab_pin.sym} 420 30 0 0 {name=p15 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=p16 lab=VSS}
T {output 1:1 with M1, its gm sets the column's current noise} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 w=16u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p17 lab=COL}
C {lab_pin.sym} 580 0 0 0 {name=p18 lab=VB}
C {lab_pin.sym} 620 30 0 0 {name=p19 lab=A2}
C {lab_pin.sym} 620 0 0 0 {name=p20 lab=VSS}
T {output cascode, Vdsat about 0.08 V} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M6 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=p21 lab=PB}
C {lab_pin.sym} 780 0 0 0 {name=p22 lab=IBCOL}
C {lab_pin.sym} 820 30 0 0 {name=p23 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=p24 lab=VSS}
T {half of M1, 1 uA for the bias branch} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP1 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=p25 lab=VDDPIX}
C {lab_pin.sym} 980 0 0 0 {name=p26 lab=PB}
C {lab_pin.sym} 1020 30 0 0 {name=p27 lab=PB}
C {lab_pin.sym} 1020 0 0 0 {name=p28 lab=VDDPIX}
T {bias branch load from VDDPIX} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP2 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p29 lab=VDDPIX}
C {lab_pin.sym} -20 200 0 0 {name=p30 lab=PB}
C {lab_pin.sym} 20 230 0 0 {name=p31 lab=VB}
C {lab_pin.sym} 20 200 0 0 {name=p32 lab=VDDPIX}
T {1 uA into M5} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M5 w=0.5u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=p33 lab=VB}
C {lab_pin.sym} 180 200 0 0 {name=p34 lab=VB}
C {lab_pin.sym} 220 230 0 0 {name=p35 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=p36 lab=VSS}
T {sets VB so that A1, A2 sit near 0.3 V, above the mirror's Vdsat} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MPRE w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=p37 lab=COL}
C {lab_pin.sym} 380 200 0 0 {name=p38 lab=PRE}
C {lab_pin.sym} 420 230 0 0 {name=p39 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=p40 lab=VSS}
T {pulls COL low in pre-discharge} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CG model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=p41 lab=IBCOL}
C {lab_pin.sym} 600 230 0 0 {name=p42 lab=VSS}
T {1 pF on the mirror gate line filters the input diode noise above about 1 MHz. With the mirror at L of 16 um the hot corners lost their operating point.} 540 245 0 0 0.2 0.2 {}
