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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBND}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBND}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IBAMP diode, one sink unit at 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=IBAMP}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IBAMP}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VBND}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {stacked diode, cascode gate for the bias mirrors} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M18 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VBND}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VBN}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {about 0.1 MOhm in triode, with C5 a pole near 2 MHz} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=FEEDP}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBND}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {half a unit, 5 uA into the PMOS diode} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VBPD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=IBAMP}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=FEEDP}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {cascode keeps M3 at the diode Vds} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=VBPD}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=VBPD}
C {lab_pin.sym} 20 240 0 1 {name=l24 lab=VDD}
T {PMOS unit diode, tail and stack sources copy it} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=M19 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l25 lab=VBP}
C {lab_pin.sym} 300 240 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 340 270 0 1 {name=l27 lab=VBPD}
C {lab_pin.sym} 340 240 0 1 {name=l28 lab=VDD}
T {about 0.1 MOhm in triode, with C6 a pole near 2 MHz} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l29 lab=FEEDCP}
C {lab_pin.sym} 620 240 0 0 {name=l30 lab=VBND}
C {lab_pin.sym} 660 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 240 0 1 {name=l32 lab=VSS}
T {5 uA for the PMOS cascode bias} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l33 lab=VBCP}
C {lab_pin.sym} 940 240 0 0 {name=l34 lab=IBAMP}
C {lab_pin.sym} 980 270 0 1 {name=l35 lab=FEEDCP}
C {lab_pin.sym} 980 240 0 1 {name=l36 lab=VSS}
T {cascode keeps M6 at the diode Vds} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M8 l=1.5u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1260 240 0 0 {name=l38 lab=VBCP}
C {lab_pin.sym} 1300 270 0 1 {name=l39 lab=VBCP}
C {lab_pin.sym} 1300 240 0 1 {name=l40 lab=VDD}
T {narrow diode, about 0.3 V across the loads} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=VBPD}
C {lab_pin.sym} 20 510 0 1 {name=l43 lab=VBCN}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=VDD}
T {5 uA for the NMOS cascode bias} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=M10 l=2u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l45 lab=VBCN}
C {lab_pin.sym} 300 480 0 0 {name=l46 lab=VBCN}
C {lab_pin.sym} 340 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 480 0 1 {name=l48 lab=VSS}
T {narrow long diode, folding nodes just above the sinks' Vdsat} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 620 480 0 0 {name=l50 lab=VBPD}
C {lab_pin.sym} 660 510 0 1 {name=l51 lab=VBFN}
C {lab_pin.sym} 660 480 0 1 {name=l52 lab=VDD}
T {5 uA into the NMOS translinear stack} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l53 lab=VBFN}
C {lab_pin.sym} 940 480 0 0 {name=l54 lab=VBFN}
C {lab_pin.sym} 980 510 0 1 {name=l55 lab=NSTACK}
C {lab_pin.sym} 980 480 0 1 {name=l56 lab=VSS}
T {floating NMOS replica, 1/2.5 of MFN} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=M13 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l57 lab=NSTACK}
C {lab_pin.sym} 1260 480 0 0 {name=l58 lab=NSTACK}
C {lab_pin.sym} 1300 510 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1300 480 0 1 {name=l60 lab=VSS}
T {output NMOS replica, 1/13 of MNO} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l61 lab=FEEDFP}
C {lab_pin.sym} -20 720 0 0 {name=l62 lab=VBND}
C {lab_pin.sym} 20 750 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l64 lab=VSS}
T {5 uA out of the PMOS translinear stack} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l65 lab=VBFP}
C {lab_pin.sym} 300 720 0 0 {name=l66 lab=IBAMP}
C {lab_pin.sym} 340 750 0 1 {name=l67 lab=FEEDFP}
C {lab_pin.sym} 340 720 0 1 {name=l68 lab=VSS}
T {cascode keeps M14 at the diode Vds} 360 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=M16 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l69 lab=VBFP}
C {lab_pin.sym} 620 720 0 0 {name=l70 lab=VBFP}
C {lab_pin.sym} 660 750 0 1 {name=l71 lab=PSTACK}
C {lab_pin.sym} 660 720 0 1 {name=l72 lab=VDD}
T {floating PMOS replica, 1/2.5 of MFP} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=M17 l=1u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l73 lab=PSTACK}
C {lab_pin.sym} 940 720 0 0 {name=l74 lab=PSTACK}
C {lab_pin.sym} 980 750 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 980 720 0 1 {name=l76 lab=VDD}
T {output PMOS replica, 1/13 of MPO} 1000 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 720 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l77 lab=VBFN}
C {lab_pin.sym} 1280 750 0 1 {name=l78 lab=VSS}
T {0.1 pF only: with 1 pF the kick from the floating gate took 50 ns to die at slow_cold} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 0 990 0 1 {name=l80 lab=VBFP}
T {0.1 pF, matches C1} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 960 0 0 {name=C3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l81 lab=VBCN}
C {lab_pin.sym} 320 990 0 1 {name=l82 lab=VSS}
T {2 pF, filters VBCN to a few MHz so it stays off the folding nodes} 360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 960 0 0 {name=C4 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 640 990 0 1 {name=l84 lab=VBCP}
T {0.25 pF, small for the same reason as C1} 680 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 960 0 0 {name=C5 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l85 lab=VBN}
C {lab_pin.sym} 960 990 0 1 {name=l86 lab=VSS}
T {1 pF, sink gate line behind M18} 1000 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 960 0 0 {name=C6 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1280 990 0 1 {name=l88 lab=VBP}
T {1 pF, tail gate line behind M19} 1320 1000 0 0 0.2 0.2 {}
