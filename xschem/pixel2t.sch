v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDDPIX}
C {ipin.sym} -400 40 0 0 {name=p1 lab=RESET}
C {ipin.sym} -400 80 0 0 {name=p2 lab=SEL}
C {iopin.sym} -400 120 0 0 {name=p3 lab=FD}
C {opin.sym} -400 160 0 0 {name=p4 lab=COL}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MRST w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p6 lab=VDDPIX}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=RESET}
C {lab_pin.sym} 20 30 0 0 {name=p8 lab=FD}
C {lab_pin.sym} 20 0 0 0 {name=p9 lab=VSS}
T {soft reset, small to keep the reset kick and FD load low} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MSF w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p10 lab=VDDPIX}
C {lab_pin.sym} 180 0 0 0 {name=p11 lab=FD}
C {lab_pin.sym} 220 30 0 0 {name=p12 lab=COL}
C {lab_pin.sym} 220 0 0 0 {name=p13 lab=VSS}
T {follower, wide for low overdrive at 2 uA} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CSEL model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p14 lab=FD}
C {lab_pin.sym} 400 30 0 0 {name=p15 lab=SEL}
T {10 fF, couples about 0.45 of the SEL step so a deselected bright FD stays above 0 V} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/dantenna.sym} 600 0 0 0 {name=DPD model=dantenna l=3.5u w=3.5u spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=p16 lab=FD}
C {lab_pin.sym} 600 30 0 0 {name=p17 lab=VSS}
T {photodiode junction 3.5 x 3.5 um in a 6.3 um pitch} 540 45 0 0 0.2 0.2 {}
