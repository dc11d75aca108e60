# First-cut sizing of the 0.6 V DTMOS VCO, hand-written, kept as a test input for the model and the emitter

[block]
name = "vco"
stages = 5
vdd = 0.6

[device.M1]
model = "nfet_01v8"
body = "dtmos"
w = 2
l = 2
nf = 1

[device.M2]
model = "nfet_01v8"
w = 1
l = 0.15
nf = 1

[device.M3]
model = "pfet_01v8"
w = 200
l = 0.25
nf = 200

[device.M4]
model = "pfet_01v8"
w = 100
l = 0.25
nf = 100

[device.M10]
model = "nfet_01v8"
w = 1
l = 20
nf = 1
stack = 8

[device.M11]
model = "nfet_01v8"
w = 2.5
l = 20
nf = 1
stack = 4

[device.M12]
model = "pfet_01v8"
w = 200
l = 0.25
nf = 200

[device.M13]
model = "pfet_01v8"
w = 120
l = 0.25
nf = 120

[device.M14]
model = "nfet_01v8"
body = "dtmos"
w = 2
l = 2
nf = 1

# The replica of M1 and the pfet diode of vbp, added to the first cut as copies of M1 and M4
[device.M15]
model = "nfet_01v8"
body = "dtmos"
w = 2
l = 2
nf = 1

[device.M16]
model = "pfet_01v8"
w = 100
l = 0.25
nf = 100

[device.MP1]
model = "pfet_01v8"
w = 1
l = 0.15
nf = 1

[device.MN1]
model = "nfet_01v8"
w = 2
l = 0.5
nf = 1

[device.MP2]
model = "pfet_01v8"
w = 1
l = 0.15
nf = 1

[device.MN2]
model = "nfet_01v8"
w = 2
l = 0.5
nf = 1

# Start-up capacitor on the last ring node
[device.MC]
model = "nfet_01v8"
w = 10
l = 2
nf = 1
