v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=TS}
C {iopin.sym} -400 40 0 0 {name=p1 lab=TR}
C {iopin.sym} -400 80 0 0 {name=p2 lab=P}
C {iopin.sym} -400 120 0 0 {name=p3 lab=N}
C {iopin.sym} -400 160 0 0 {name=p4 lab=BUS}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VREF}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VTST}
C {ipin.sym} -400 320 0 0 {name=p8 lab=BS}
C {ipin.sym} -400 360 0 0 {name=p9 lab=BR}
C {ipin.sym} -400 400 0 0 {name=p10 lab=BSP}
C {ipin.sym} -400 440 0 0 {name=p11 lab=BRN}
C {ipin.sym} -400 480 0 0 {name=p12 lab=NRST}
C {ipin.sym} -400 520 0 0 {name=p13 lab=PRST}
C {ipin.sym} -400 560 0 0 {name=p14 lab=SL}
C {ipin.sym} -400 600 0 0 {name=p15 lab=SB}
C {ipin.sym} -400 640 0 0 {name=p16 lab=TST}
C {ipin.sym} -400 760 0 0 {name=p300 lab=TROW}
C {iopin.sym} -400 680 0 0 {name=p17 lab=VDD}
C {iopin.sym} -400 720 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS1 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p19 lab=SP}
C {lab_pin.sym} 0 30 0 0 {name=p20 lab=TS}
T {CS unit, top plate to the island side for low parasitic} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CS2 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=p21 lab=SP}
C {lab_pin.sym} 200 30 0 0 {name=p22 lab=TS}
T {unit of CS} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CS3 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p23 lab=SP}
C {lab_pin.sym} 400 30 0 0 {name=p24 lab=TS}
T {unit of CS} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CS4 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=p25 lab=SP}
C {lab_pin.sym} 600 30 0 0 {name=p26 lab=TS}
T {unit of CS} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CR1 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=p27 lab=SN}
C {lab_pin.sym} 800 30 0 0 {name=p28 lab=TR}
T {CR unit, top plate to the island side for low parasitic} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CR2 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=p29 lab=SN}
C {lab_pin.sym} 1000 30 0 0 {name=p30 lab=TR}
T {unit of CR} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CR3 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=p31 lab=SN}
C {lab_pin.sym} 0 230 0 0 {name=p32 lab=TR}
T {unit of CR} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CR4 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=p33 lab=SN}
C {lab_pin.sym} 200 230 0 0 {name=p34 lab=TR}
T {unit of CR} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CFP1 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=p35 lab=P}
C {lab_pin.sym} 400 230 0 0 {name=p36 lab=VREF}
T {CFP unit, matches CF on island P} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CFP2 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=p37 lab=P}
C {lab_pin.sym} 600 230 0 0 {name=p38 lab=VREF}
T {unit of CFP} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CF1 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=p39 lab=N}
C {lab_pin.sym} 800 230 0 0 {name=p40 lab=FB}
T {CF unit, gain CS/CF = 2} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CF2 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=p41 lab=N}
C {lab_pin.sym} 1000 230 0 0 {name=p42 lab=FB}
T {unit of CF} 940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CTP1 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=p43 lab=P}
C {lab_pin.sym} 0 430 0 0 {name=p44 lab=T}
T {test charge, a whole unit: at half a unit the residual offset took the test gain to 0.95 % at typ} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CTN1 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=p45 lab=N}
C {lab_pin.sym} 200 430 0 0 {name=p46 lab=TN}
T {matches CTP on island N} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MBS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=p47 lab=SP}
C {lab_pin.sym} 380 400 0 0 {name=p48 lab=BS}
C {lab_pin.sym} 420 430 0 0 {name=p49 lab=VCM}
C {lab_pin.sym} 420 400 0 0 {name=p50 lab=VSS}
T {bottom-plate sample, small for low injection} 340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MBR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=p51 lab=SN}
C {lab_pin.sym} 580 400 0 0 {name=p52 lab=BR}
C {lab_pin.sym} 620 430 0 0 {name=p53 lab=VCM}
C {lab_pin.sym} 620 400 0 0 {name=p54 lab=VSS}
T {bottom-plate sample, matches MBS} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MBSP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=p55 lab=SP}
C {lab_pin.sym} 780 400 0 0 {name=p56 lab=BSP}
C {lab_pin.sym} 820 430 0 0 {name=p57 lab=P}
C {lab_pin.sym} 820 400 0 0 {name=p58 lab=VSS}
T {in the loop during the transfer; thick oxide, because a 0.13 um switch leaked the waiting bottom plate into the island held at VCM (the last slot of a 32-channel bus read 0.77 mV low at fast_hot); 1 um, because its turn-on charge leaves the islands in D1 and not in D2: at 6 um it put 53 mV more common mode on the islands in D1 and the offset at fast_hot read 0.78 mV, and at 2 um its length and threshold spread gave about 0.30 mV of the offset deviation (1 um: 20 seeds at typ read 0.22 mV in all, for 8 uV more noise and 2 ns more D1 settling at fast_hot)} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MBRN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=p59 lab=SN}
C {lab_pin.sym} 980 400 0 0 {name=p60 lab=BRN}
C {lab_pin.sym} 1020 430 0 0 {name=p61 lab=N}
C {lab_pin.sym} 1020 400 0 0 {name=p62 lab=VSS}
T {in the loop, matches MBSP} 940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MPRST w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p63 lab=P}
C {lab_pin.sym} -20 600 0 0 {name=p64 lab=PRST}
C {lab_pin.sym} 20 630 0 0 {name=p65 lab=VCM}
C {lab_pin.sym} 20 600 0 0 {name=p66 lab=VSS}
T {island reset: 0.8 um; at 0.3 um the islands settled with 4.2 ns at slow_hot and kept about 1 % of D1 after the 20 ns pulse (ramp bench)} -60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNRST w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=p67 lab=N}
C {lab_pin.sym} 180 600 0 0 {name=p68 lab=NRST}
C {lab_pin.sym} 220 630 0 0 {name=p69 lab=VCM}
C {lab_pin.sym} 220 600 0 0 {name=p70 lab=VSS}
T {island reset, matches MPRST} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MSL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=p71 lab=FB}
C {lab_pin.sym} 380 600 0 0 {name=p72 lab=SL}
C {lab_pin.sym} 420 630 0 0 {name=p73 lab=VREF}
C {lab_pin.sym} 420 600 0 0 {name=p74 lab=VSS}
T {CF outer plate to VREF in reset} 340 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MSB w=4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=p75 lab=BUS}
C {lab_pin.sym} 580 600 0 0 {name=p76 lab=SB}
C {lab_pin.sym} 620 630 0 0 {name=p77 lab=FB}
C {lab_pin.sym} 620 600 0 0 {name=p78 lab=VSS}
T {in the loop at BUS up to 1.17 V, about 1 kOhm} 540 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MTSTN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=p79 lab=T}
C {lab_pin.sym} 780 600 0 0 {name=p80 lab=TST}
C {lab_pin.sym} 820 630 0 0 {name=p81 lab=VTST}
C {lab_pin.sym} 820 600 0 0 {name=p82 lab=VSS}
T {test gate NMOS, VTST up to 0.35 V} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MTSTP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=p83 lab=VTST}
C {lab_pin.sym} 980 600 0 0 {name=p84 lab=TSTB}
C {lab_pin.sym} 1020 630 0 0 {name=p85 lab=T}
C {lab_pin.sym} 1020 600 0 0 {name=p86 lab=VDD}
T {test gate PMOS half} 940 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MTCM w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p87 lab=TM}
C {lab_pin.sym} -20 800 0 0 {name=p88 lab=TSTB}
C {lab_pin.sym} 20 830 0 0 {name=p89 lab=VCM}
C {lab_pin.sym} 20 800 0 0 {name=p90 lab=VSS}
T {holds T at VCM while TST is low in test rows; 0.5 um like the test gate, a few kOhm in series with MTROW on 150 fF (estimate)} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MINVN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=p91 lab=TSTB}
C {lab_pin.sym} 180 800 0 0 {name=p92 lab=TST}
C {lab_pin.sym} 220 830 0 0 {name=p93 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=p94 lab=VSS}
T {TST inverter} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MINVP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=p95 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=p96 lab=TST}
C {lab_pin.sym} 420 830 0 0 {name=p97 lab=TSTB}
C {lab_pin.sym} 420 800 0 0 {name=p98 lab=VDD}
T {TST inverter} 340 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CHS model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=p200 lab=TS}
C {lab_pin.sym} 0 830 0 0 {name=p201 lab=VSS}
T {100 fF top hold, keeps SP within about 30 mV of VCM after SHS turn-off} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CHR model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=p202 lab=TR}
C {lab_pin.sym} 200 830 0 0 {name=p203 lab=VSS}
T {matches CHS} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MTROW w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=p301 lab=T}
C {lab_pin.sym} -20 1000 0 0 {name=p302 lab=TROW}
C {lab_pin.sym} 20 1030 0 0 {name=p303 lab=TM}
C {lab_pin.sym} 20 1000 0 0 {name=p304 lab=VSS}
T {0.5 um like MTCM, in series with it; next to T, so that TM stays off island P in normal rows} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MTSHP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=p305 lab=T}
C {lab_pin.sym} 180 1000 0 0 {name=p306 lab=TROWB}
C {lab_pin.sym} 220 1030 0 0 {name=p307 lab=P}
C {lab_pin.sym} 220 1000 0 0 {name=p308 lab=VSS}
T {shorts CTP onto island P in normal rows, small for its junction} 140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MTSHN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=p309 lab=TN}
C {lab_pin.sym} 380 1000 0 0 {name=p310 lab=TROWB}
C {lab_pin.sym} 420 1030 0 0 {name=p311 lab=N}
C {lab_pin.sym} 420 1000 0 0 {name=p312 lab=VSS}
T {matches MTSHP on island N} 340 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MTNCN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=p313 lab=TN}
C {lab_pin.sym} 580 1000 0 0 {name=p314 lab=TROW}
C {lab_pin.sym} 620 1030 0 0 {name=p315 lab=VCM}
C {lab_pin.sym} 620 1000 0 0 {name=p316 lab=VSS}
T {CTN outer plate to VCM in test rows, matches MTSTN} 540 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MTNCP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=p317 lab=TN}
C {lab_pin.sym} 780 1000 0 0 {name=p318 lab=TROWB}
C {lab_pin.sym} 820 1030 0 0 {name=p319 lab=VCM}
C {lab_pin.sym} 820 1000 0 0 {name=p320 lab=VDD}
T {matches MTSTP} 740 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MRINVN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=p321 lab=TROWB}
C {lab_pin.sym} 980 1000 0 0 {name=p322 lab=TROW}
C {lab_pin.sym} 1020 1030 0 0 {name=p323 lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=p324 lab=VSS}
T {TROW inverter, minimum NMOS: it drives three gates of 0.3 to 0.5 um and TROW changes only at a row's start} 940 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MRINVP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=p325 lab=TROWB}
C {lab_pin.sym} 1180 1000 0 0 {name=p326 lab=TROW}
C {lab_pin.sym} 1220 1030 0 0 {name=p327 lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=p328 lab=VDD}
T {TROW inverter, PMOS twice the NMOS for its lower mobility} 1140 1045 0 0 0.2 0.2 {}
