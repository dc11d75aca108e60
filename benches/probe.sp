* Period probe of the benches
* The deck sets the probe counts, half and probe_stop, and makes the const vectors seen, round, period, probe_end,
* probe_window and probe_step. The probe leaves period and probe_end set where seen reaches probe_edges.
let const.seen = 0
let const.round = 0
while seen < probe_edges and round < probe_rounds
  let const.round = round + 1
  let const.probe_window = probe_stop
  let const.probe_step = probe_stop / probe_samples
  tran $&probe_step $&probe_stop 0 $&probe_step
  * Count the rising edges in the samples
  let high = v(out) gt half
  let samples = length(high)
  let const.seen = mean(high[1, samples - 1] gt high[0, samples - 2]) * (samples - 1)
  if seen >= probe_edges
    * Take the longest period after rise 2, so that a glitch of the supply ramp can't shorten the run.
    * meas may count one rise fewer than the samples show, so rise seen - 1 is the last one asked for.
    let const.period = 0
    let earlier = 2
    while earlier < seen - 1
      let later = earlier + 1
      meas tran probe_earlier when v(out)=$&half rise=$&earlier > /dev/null
      meas tran probe_later when v(out)=$&half rise=$&later > /dev/null
      if probe_later - probe_earlier > period
        let const.period = probe_later - probe_earlier
      end
      let const.probe_end = probe_later
      let earlier = later
    end
  else
    let const.probe_stop = probe_stop * probe_growth
  end
  destroy all
end
