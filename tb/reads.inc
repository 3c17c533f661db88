* Waveform record of a whole-channel read, written after tran by the channel benches
let col = v(col)
let bus = v(bus)
let bs = v(bs)
let br = v(br)
let en = v(en)
let d1v = v(d1v)
let d2v = v(d2v)
let vdd = v(vdda)
let vref = v(vref)
let vcm = v(vcm)
let vtst = v(vtst)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata reads.dat col bus bs br en d1v d2v vdd vref vcm vtst
