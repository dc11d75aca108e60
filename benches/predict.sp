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

* Make the vectors that outlive a run
* let const.NAME changes a vector of the const plot but can't make one, so each is made here while const is current.
let probe_stop = probe_first
let probe_step = 0
let probe_window = 0
let seen = 0
let round = 0
let period = 0
let probe_end = 0
let run_step = 0
let run_stop = 0

* Probe a few periods
.include probe.sp

* Start the list of runs
echo file vctrl probe_edges probe_window > predict_points.txt

* Run a fixed count of periods
if seen >= probe_edges
  let const.run_step = period / cycle_samples
  let const.run_stop = probe_end + run_cycles * period
  tran $&run_step $&run_stop 0 $&run_step
  wrdata predict.txt v(out) v(vdd) i(vsupply) v(vctrl) i(vcontrol)
  echo predict.txt $&bench_vctrl $&seen $&probe_window >> predict_points.txt
else
  echo none $&bench_vctrl $&seen $&probe_window >> predict_points.txt
end
.endc
.end
