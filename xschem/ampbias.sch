v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=IBAMP}
C {opin.sym} -400 120 0 0 {name=p3 lab=VBN}
C {opin.sym} -400 160 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 200 0 0 {name=p5 lab=VBCP}
C {opin.sym} -400 240 0 0 {name=p6 lab=VBCN}
C {opin.sym} -400 280 0 0 {name=p7 lab=VBFP}
C {opin.sym} -400 320 0 0 {name=p8 lab=VBFN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IBAMP diode, two 5 uA units at the sink density} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.5u w=2.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=IBAMP}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IBAMP}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VBN}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {stacked diode, cascode gate for the bias mirrors} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=FEEDP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {one unit, 5 uA into the PMOS diode} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=IBAMP}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=FEEDP}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {cascode keeps M3 at the diode Vds} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=VDD}
T {PMOS unit diode, tail and stack sources copy it} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M6 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l21 lab=FEEDCP}
C {lab_pin.sym} 300 240 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 340 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 240 0 1 {name=l24 lab=VSS}
T {5 uA for the PMOS cascode bias} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M7 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l25 lab=VBCP}
C {lab_pin.sym} 620 240 0 0 {name=l26 lab=IBAMP}
C {lab_pin.sym} 660 270 0 1 {name=l27 lab=FEEDCP}
C {lab_pin.sym} 660 240 0 1 {name=l28 lab=VSS}
T {cascode keeps M6 at the diode Vds} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 940 240 0 0 {name=l30 lab=VBCP}
C {lab_pin.sym} 980 270 0 1 {name=l31 lab=VBCP}
C {lab_pin.sym} 980 240 0 1 {name=l32 lab=VDD}
T {narrow diode, one Vsd of headroom for the load mirror} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=VBCN}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=VDD}
T {5 uA for the NMOS cascode bias} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l37 lab=VBCN}
C {lab_pin.sym} 300 480 0 0 {name=l38 lab=VBCN}
C {lab_pin.sym} 340 510 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 340 480 0 1 {name=l40 lab=VSS}
T {narrow long diode, about 0.2 V across the sinks} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 620 480 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 660 510 0 1 {name=l43 lab=VBFN}
C {lab_pin.sym} 660 480 0 1 {name=l44 lab=VDD}
T {5 uA into the NMOS translinear stack} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l45 lab=VBFN}
C {lab_pin.sym} 940 480 0 0 {name=l46 lab=VBFN}
C {lab_pin.sym} 980 510 0 1 {name=l47 lab=NSTACK}
C {lab_pin.sym} 980 480 0 1 {name=l48 lab=VSS}
T {floating NMOS replica, 1/2.5 of MFN} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M13 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=NSTACK}
C {lab_pin.sym} -20 720 0 0 {name=l50 lab=NSTACK}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l52 lab=VSS}
T {output NMOS replica, 1/13 of MNO} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=M14 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l53 lab=FEEDFP}
C {lab_pin.sym} 300 720 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 340 750 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 340 720 0 1 {name=l56 lab=VSS}
T {5 uA out of the PMOS translinear stack} 360 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=M15 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l57 lab=VBFP}
C {lab_pin.sym} 620 720 0 0 {name=l58 lab=IBAMP}
C {lab_pin.sym} 660 750 0 1 {name=l59 lab=FEEDFP}
C {lab_pin.sym} 660 720 0 1 {name=l60 lab=VSS}
T {cascode keeps M14 at the diode Vds} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=M16 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l61 lab=PSTACK}
C {lab_pin.sym} 940 720 0 0 {name=l62 lab=VBFP}
C {lab_pin.sym} 980 750 0 1 {name=l63 lab=VBFP}
C {lab_pin.sym} 980 720 0 1 {name=l64 lab=VDD}
T {floating PMOS replica, 1/2.5 of MFP} 1000 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M17 l=1u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l66 lab=PSTACK}
C {lab_pin.sym} 20 990 0 1 {name=l67 lab=PSTACK}
C {lab_pin.sym} 20 960 0 1 {name=l68 lab=VDD}
T {output PMOS replica, 1/13 of MPO} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 960 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l69 lab=VBFN}
C {lab_pin.sym} 320 990 0 1 {name=l70 lab=VSS}
T {holds VBFN while EN reconnects the floating gate} 360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 960 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 640 990 0 1 {name=l72 lab=VBFP}
T {holds VBFP to VDD while EN reconnects the floating gate} 680 1000 0 0 0.2 0.2 {}
