v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VGH}
C {ipin.sym} -400 80 0 0 {name=p2 lab=IN}
C {opin.sym} -400 120 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MINP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p5 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 20 330 0 0 {name=p7 lab=INB}
C {lab_pin.sym} 20 300 0 0 {name=p8 lab=VDD}
T {input inverter} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MINN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=p9 lab=INB}
C {lab_pin.sym} 180 300 0 0 {name=p10 lab=IN}
C {lab_pin.sym} 220 330 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=p12 lab=VSS}
T {} 140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MDA w=4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=p13 lab=A}
C {lab_pin.sym} 380 300 0 0 {name=p14 lab=IN}
C {lab_pin.sym} 420 330 0 0 {name=p15 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=p16 lab=VSS}
T {wide: gate sees only VDD at slow_cold} 340 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MDB w=4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p17 lab=B}
C {lab_pin.sym} 580 300 0 0 {name=p18 lab=INB}
C {lab_pin.sym} 620 330 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=p20 lab=VSS}
T {matches MDA} 540 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MLA w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=p21 lab=VGH}
C {lab_pin.sym} 780 300 0 0 {name=p22 lab=B}
C {lab_pin.sym} 820 330 0 0 {name=p23 lab=A}
C {lab_pin.sym} 820 300 0 0 {name=p24 lab=VGH}
T {long latch PMOS, weak against MDA} 740 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MLB w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=p25 lab=VGH}
C {lab_pin.sym} 980 300 0 0 {name=p26 lab=A}
C {lab_pin.sym} 1020 330 0 0 {name=p27 lab=B}
C {lab_pin.sym} 1020 300 0 0 {name=p28 lab=VGH}
T {matches MLA} 940 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MOP w=3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=p29 lab=VGH}
C {lab_pin.sym} 1180 300 0 0 {name=p30 lab=A}
C {lab_pin.sym} 1220 330 0 0 {name=p31 lab=OUT}
C {lab_pin.sym} 1220 300 0 0 {name=p32 lab=VGH}
T {output stage, hv gates up to 8 um} 1140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MON w=1.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=p33 lab=OUT}
C {lab_pin.sym} 1380 300 0 0 {name=p34 lab=A}
C {lab_pin.sym} 1420 330 0 0 {name=p35 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=p36 lab=VSS}
T {} 1340 345 0 0 0.2 0.2 {}
