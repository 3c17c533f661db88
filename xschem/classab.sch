v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=XP}
C {ipin.sym} -400 120 0 0 {name=p3 lab=XN}
C {ipin.sym} -400 160 0 0 {name=p4 lab=VBFP}
C {ipin.sym} -400 200 0 0 {name=p5 lab=VBFN}
C {ipin.sym} -400 240 0 0 {name=p6 lab=EN}
C {opin.sym} -400 280 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {L 1 um for the low long-channel Vth, about 30 uA quiescent} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {half the PMOS width so that XN sits above the folding cascode} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=XP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VBFN}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=XN}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {floating NMOS in weak inversion at half the branch current} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=XP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBFP}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=XN}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {floating PMOS in weak inversion at half the branch current} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=ENB}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {enable inverter} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l21 lab=ENB}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l24 lab=VSS}
T {enable inverter} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 300 240 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 340 270 0 1 {name=l27 lab=GP}
C {lab_pin.sym} 340 240 0 1 {name=l28 lab=VDD}
T {parks the PMOS output gate at VDD} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l29 lab=GN}
C {lab_pin.sym} 620 240 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 660 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 240 0 1 {name=l32 lab=VSS}
T {parks the NMOS output gate at VSS} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l33 lab=GP}
C {lab_pin.sym} 940 240 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 980 270 0 1 {name=l35 lab=XP}
C {lab_pin.sym} 980 240 0 1 {name=l36 lab=VSS}
T {output gate pass, its Ron pole far above the loop} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 1260 240 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 1300 270 0 1 {name=l39 lab=GP}
C {lab_pin.sym} 1300 240 0 1 {name=l40 lab=VDD}
T {gate pass PMOS half, XP sits high} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=GN}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 20 510 0 1 {name=l43 lab=XN}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=VSS}
T {gate pass, Ron pole far above the loop} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l45 lab=XN}
C {lab_pin.sym} 300 480 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 340 510 0 1 {name=l47 lab=GN}
C {lab_pin.sym} 340 480 0 1 {name=l48 lab=VDD}
T {gate pass PMOS half} 360 520 0 0 0.2 0.2 {}
