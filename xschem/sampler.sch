v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=COL}
C {ipin.sym} -400 40 0 0 {name=p1 lab=SHS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=SHR}
C {ipin.sym} -400 120 0 0 {name=p3 lab=XBAR}
C {iopin.sym} -400 160 0 0 {name=p4 lab=TS}
C {iopin.sym} -400 200 0 0 {name=p5 lab=TR}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSHS w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=COL}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=SHS}
C {lab_pin.sym} 20 30 0 0 {name=p9 lab=TS}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=VSS}
T {2 ns into 600 fF at COL 1.3 V, small for low injection} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MSHR w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p11 lab=COL}
C {lab_pin.sym} 180 0 0 0 {name=p12 lab=SHR}
C {lab_pin.sym} 220 30 0 0 {name=p13 lab=TR}
C {lab_pin.sym} 220 0 0 0 {name=p14 lab=VSS}
T {matches MSHS} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MXBAR w=12u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p15 lab=TS}
C {lab_pin.sym} 380 0 0 0 {name=p16 lab=XBAR}
C {lab_pin.sym} 420 30 0 0 {name=p17 lab=TR}
C {lab_pin.sym} 420 0 0 0 {name=p18 lab=VSS}
T {ties the top plates, twelve times MSHS for its transfer noise; its charge is common to both tops} 340 45 0 0 0.2 0.2 {}
