* DTS amplifier: folded cascode, class-AB output, bias

.subckt dts_amp VDD VSS IBAMP INP INN OUT EN CCEN
xbias VDD VSS IBAMP VBN VBP VBCP VBCN VBFP VBFN ampbias
xfold VDD VSS INP INN VBN VBP VBCN VBCP XP XN OUT CCEN foldcascode
xout VDD VSS XP XN VBFP VBFN EN OUT classab
.ends dts_amp
