Tuning bench of the DTMOS variant
.param vdd=0.6 cload=10e-15 vctrl=0
.csparam bench_vdd = {vdd}

Vsupply VDD 0 pwl(0 0 100n {vdd})
Vcontrol VCTRL 0 {vctrl}
Xdut VDD 0 VCTRL OUT vco_dtmos
Cload OUT 0 {cload}

.control
.include tuning_control.sp
.endc
.end
