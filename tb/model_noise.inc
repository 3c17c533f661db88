* One channel in D1 for the model's .noise run

.include tb/static_channel.inc

vplevel plevel 0 dc 0.12 ac 1
x1 bus_1 plevel static_channel shifters=0 gxbar=1 gsb=1 gbsp=1 gbrn=1 gen=1 rnbus=316meg rngnd=100meg
