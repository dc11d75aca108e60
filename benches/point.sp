* Single control point of the benches
* The deck sets the probe counts, run_cycles, cycle_samples and half, and names the list of runs in points and
* the waveform file in wave. It runs the control point that the deck's vctrl gives.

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
echo file vctrl probe_edges probe_window > $points

* Run a fixed count of periods
if seen >= probe_edges
  let const.run_step = period / cycle_samples
  let const.run_stop = probe_end + run_cycles * period
  tran $&run_step $&run_stop 0 $&run_step
  wrdata $wave v(out) v(vdd) i(vsupply) v(vctrl) i(vcontrol)
  echo $wave $&bench_vctrl $&seen $&probe_window >> $points
else
  echo none $&bench_vctrl $&seen $&probe_window >> $points
end
