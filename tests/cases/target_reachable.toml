# Reachable sizer target with a small search space, hand-written

[block]
name = "vco"
stages = 5
specification = "signoff/vco.limits.toml"
fit = "design/fit/sky130.json"
npn = "design/fit/npn.json"

[goal]
fmax_khz = 5.0
fmax_tolerance_pct = 10
energy_fj = 100000
power_margin_pct = 20
ratio_margin_pct = 15
balance_pct = 20
body_pct = 10
saturation_thermal_voltages = 4
duty_sigmas = 0.5
off_leakage_pct = 10
leg_leak_pct = 5
leg_charge_periods = 2
signoff_core_minutes = 80
start_asymmetry_pct = 20

[budget]
devices = 84
core_minutes = 50.8
exponent = 1.37

[search.mirror]
bodies = ["conventional"]
widths = [1]
lengths = [0.25]
M4 = [8, 16, 32]
M12 = [256, 384, 512, 768]
M13 = [8, 16, 20, 32]

[search.vbn]
bodies = ["conventional"]
widths = [0.42]
lengths = [1]
M1 = [1]
M14 = [1]

[search.M3]
bodies = ["conventional"]
widths = [1]
lengths = [0.25]
M3 = [16, 32]

[search.M2]
bodies = ["conventional"]
widths = [1]
lengths = [0.15]
M2 = [1]

[search.M10]
bodies = ["conventional"]
widths = [0.42]
lengths = [5]
stacks = [8, 12, 16]

[search.M11]
bodies = ["conventional"]
widths = [0.42]
lengths = [5]
stacks = [1, 2, 3]

# The buffer and the start-up capacitor of the first cut
[fixed.MP1]
model = "pfet_01v8"
w = 1
l = 0.15
nf = 1

[fixed.MN1]
model = "nfet_01v8"
w = 2
l = 0.5
nf = 1

[fixed.MP2]
model = "pfet_01v8"
w = 1
l = 0.15
nf = 1

[fixed.MN2]
model = "nfet_01v8"
w = 2
l = 0.5
nf = 1

[fixed.MC]
model = "nfet_01v8"
w = 10
l = 2
nf = 1
