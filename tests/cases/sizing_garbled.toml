# A sizing file cut off in the middle of a table

[block]
name = "vco"
stages = 5
vdd = 0.6

[device.M1
model = "nfet_01v8"
