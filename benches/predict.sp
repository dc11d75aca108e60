Prediction bench of the ring VCO
.param vdd=0.6 cload=10e-15 vctrl=0
.csparam bench_vdd = {vdd}
.csparam bench_vctrl = {vctrl}

Vsupply VDD 0 pwl(0 0 100n {vdd})
Vcontrol VCTRL 0 {vctrl}
Xdut VDD 0 VCTRL OUT vco
Cload OUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames
option noinit
save out vdd vctrl vsupply#branch vcontrol#branch

* Set the counts
let probe_first = 10e-6
let probe_growth = 4
let probe_rounds = 9
let probe_edges = 6
let probe_samples = 400
let run_cycles = 20
let cycle_samples = 200
let half = bench_vdd / 2

* Name the files
set points = "predict_points.txt"
set wave = "predict.txt"
.include point.sp
.endc
.end
