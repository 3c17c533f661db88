* One channel in D1 for the model's DC sweep of the amplifier

.include tb/static_channel.inc

* A swept source pulls N through 100 MOhm against the divider, so the loop moves the bus
* across its range while P stays at plevel. The amplifier's input difference is read
* from P and N directly, so the paths' leakage drops out.
vplevel plevel 0 0.12
vsweep sweep 0 0
xs bus_s plevel static_channel shifters=0 gxbar=1 gsb=1 gbsp=1 gbrn=1 gen=1 rnbus=316meg rngnd=100meg
rsweep xs.xch.xcore.n sweep 100meg noisy=0
