* Control points, probe and runs of the tuning benches
set wr_singlescale
set wr_vecnames
option noinit
save out vdd vctrl vsupply#branch vcontrol#branch xdut.n1 xdut.n2

* Set the control points and counts
compose control_points values 0 0.1 0.2 0.3 0.4 0.5 0.6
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
let point = 0
let vc = 0
let probe_stop = 0
let probe_step = 0
let probe_window = 0
let seen = 0
let round = 0
let period = 0
let probe_end = 0
let run_step = 0
let run_stop = 0

* Start the list of runs
echo file vctrl probe_edges probe_window > tuning_points.txt
while point < length(control_points)
  let const.vc = control_points[point]
  alter vcontrol dc = $&vc

  * Probe a few periods
  * The probe starts one growth step below the window that served the point before.
  let const.probe_stop = probe_window / probe_growth
  if probe_stop < probe_first
    let const.probe_stop = probe_first
  end
.include probe.sp

  * Run a fixed count of periods
  if seen >= probe_edges
    let const.run_step = period / cycle_samples
    let const.run_stop = probe_end + run_cycles * period
    tran $&run_step $&run_stop 0 $&run_step
    set file = "tuning_{$&point}.txt"
    * Add the ring nodes n1 and n2 at the last point only
    * The post script takes the delay ratio of stage 2 from the run at 0.6 V, and no other run needs the nodes.
    if point eq length(control_points) - 1
      wrdata $file v(out) v(vdd) i(vsupply) v(vctrl) i(vcontrol) v(xdut.n1) v(xdut.n2)
    else
      wrdata $file v(out) v(vdd) i(vsupply) v(vctrl) i(vcontrol)
    end
    echo $file $&vc $&seen $&probe_window >> tuning_points.txt
    destroy all
  else
    echo none $&vc $&seen $&probe_window >> tuning_points.txt
  end
  let const.point = point + 1
end
