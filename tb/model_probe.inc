* Channel copies for the model's AC probe: D1 with a unit current at the tops, at the bus,
* at P and at N, and the two island releases with a unit current into P and out of N

.include tb/static_channel.inc

vplevel plevel 0 0.12

* D1
* The divider on N sets the bus near 0.5 V, inside the read range.
xt bus_t plevel static_channel shifters=0 gxbar=1 gsb=1 gbsp=1 gbrn=1 gen=1 rnbus=316meg rngnd=100meg
it 0 xt.xch.ts dc 0 ac 1
xb bus_b plevel static_channel shifters=0 gxbar=1 gsb=1 gbsp=1 gbrn=1 gen=1 rnbus=316meg rngnd=100meg
ib 0 bus_b dc 0 ac 1
xp bus_p plevel static_channel shifters=0 gxbar=1 gsb=1 gbsp=1 gbrn=1 gen=1 rnbus=316meg rngnd=100meg
ip 0 xp.xch.xcore.p dc 0 ac 1
xn bus_n plevel static_channel shifters=0 gxbar=1 gsb=1 gbsp=1 gbrn=1 gen=1 rnbus=316meg rngnd=100meg
in 0 xn.xch.xcore.n dc 0 ac 1

* ISLAND RELEASES
* D1 release: every island switch open, CF's outer plate at VREF. D2 release: the tops
* tied and the bottoms on the islands as well.
xr1 bus_r1 plevel static_channel shifters=0 gsl=1 rnvcm=100meg rbusref=100meg rbottom=100meg
+ rcctop=100meg
ir1p 0 xr1.xch.xcore.p dc 0 ac 1
ir1n xr1.xch.xcore.n 0 dc 0 ac 1
xr2 bus_r2 plevel static_channel shifters=0 gxbar=1 gbsp=1 gbrn=1 gsl=1 rnvcm=100meg rbusref=100meg
+ rcctop=100meg
ir2p 0 xr2.xch.xcore.p dc 0 ac 1
ir2n xr2.xch.xcore.n 0 dc 0 ac 1
