v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p3 lab=INN}
C {ipin.sym} -400 160 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 200 0 0 {name=p5 lab=VBP}
C {ipin.sym} -400 240 0 0 {name=p6 lab=VBCN}
C {ipin.sym} -400 280 0 0 {name=p7 lab=VBCP}
C {opin.sym} -400 320 0 0 {name=p8 lab=XP}
C {opin.sym} -400 360 0 0 {name=p9 lab=XN}
C {iopin.sym} -400 400 0 0 {name=p10 lab=OUT}
C {ipin.sym} -400 440 0 0 {name=p11 lab=CCEN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=80 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {tail 400 uA, 80 units of the bias diode at a low Vdsat} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=F1}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=TAIL}
T {40 um: its gate on the islands costs more reset noise and beta than its gm saves (70 um read 8 uV worse)} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=F2}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=TAIL}
T {matches M2} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=1u w=2u ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=F1}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {sink 250 uA at gm/Id 10, Vdsat fits under the folding node} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 l=1u w=2u ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=F2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {matches M4} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M6 l=0.3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l21 lab=LEFT}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=VBCN}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=F1}
C {lab_pin.sym} 20 240 0 1 {name=l24 lab=VSS}
T {folding cascode at 56 uA in weak inversion; at 96 um and more its gate load slowed the slow corners past 50 ns} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M7 l=0.3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l25 lab=XN}
C {lab_pin.sym} 300 240 0 0 {name=l26 lab=VBCN}
C {lab_pin.sym} 340 270 0 1 {name=l27 lab=F2}
C {lab_pin.sym} 340 240 0 1 {name=l28 lab=VSS}
T {matches M6, Cc enters at its source} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=M8 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 620 240 0 0 {name=l30 lab=LEFT}
C {lab_pin.sym} 660 270 0 1 {name=l31 lab=LOADL}
C {lab_pin.sym} 660 240 0 1 {name=l32 lab=VDD}
T {load mirror at gm/Id 8.5 with 0.3 V across it} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=M9 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 940 240 0 0 {name=l34 lab=LEFT}
C {lab_pin.sym} 980 270 0 1 {name=l35 lab=LOADR}
C {lab_pin.sym} 980 240 0 1 {name=l36 lab=VDD}
T {matches M8} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M10 l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l37 lab=LOADL}
C {lab_pin.sym} 1260 240 0 0 {name=l38 lab=VBCP}
C {lab_pin.sym} 1300 270 0 1 {name=l39 lab=LEFT}
C {lab_pin.sym} 1300 240 0 1 {name=l40 lab=VDD}
T {wide-swing cascode} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M11 l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=LOADR}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=VBCP}
C {lab_pin.sym} 20 510 0 1 {name=l43 lab=XP}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=VDD}
T {matches M10} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 480 0 0 {name=CC model=cap_cmim w=44.6u l=44.6u m=1 spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l45 lab=CCTOP}
C {lab_pin.sym} 320 510 0 1 {name=l46 lab=F2}
T {Ahuja Cc 3.0 pF on the low-impedance folding node, small enough for the settling tail with wcs MIM} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=M12 l=0.6u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 620 480 0 0 {name=l48 lab=CCEN}
C {lab_pin.sym} 660 510 0 1 {name=l49 lab=CCTOP}
C {lab_pin.sym} 660 480 0 1 {name=l50 lab=VSS}
T {about 0.2 kOhm against 0.8 kOhm of 1/gm of M7, small drain on the bus} 680 520 0 0 0.2 0.2 {}
