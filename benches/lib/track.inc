*ng_script
* ---------------------------------------------------------------------------
* track.inc    tracking figures of one bias amplifier copy
* ---------------------------------------------------------------------------
* Inputs: vectors trk_vg, trk_out, trk_ref (v(vref) - v(tap)) and trk_idd
* (supply current), the step times trk_up and trk_down and the band trk_tol.
* Prints err_mv before the up step, track_gain over the step, idd_ua before
* it, and settle_us of v(vg) - v(out) after each edge.

* inputs
let trk_n = 0
let trk_n = length(time)
foreach trk_name trk_vg trk_out trk_ref trk_idd
  let trk_l = 0
  let trk_l = length($trk_name)
  if trk_l < trk_n
    echo Error: track.inc needs the vector $trk_name over time
    quit 1
  end
end
if trk_n < 2
  echo Error: track.inc needs a transient run
  quit 1
end
let trk_w = 0
let trk_w = trk_down - trk_up
if trk_w <= 0.2u
  echo Error: track.inc needs trk_up before trk_down
  quit 1
end
if time[length(time)-1] < trk_down + trk_w
  echo Error: track.inc needs the run to last one step past trk_down
  quit 1
end

* levels just before each edge
let trk_diff = trk_vg - trk_out
let trk_ta   = trk_up - 0.1u
let trk_tb   = trk_down - 0.1u
let trk_tc   = trk_up/2
unlet trk_d0 trk_r0 trk_g0 trk_o0 trk_g1 trk_o1 trk_i0
meas tran trk_d0  find trk_diff at=$&trk_ta
meas tran trk_r0  find trk_ref  at=$&trk_ta
meas tran trk_g0  find trk_vg   at=$&trk_ta
meas tran trk_o0  find trk_out  at=$&trk_ta
meas tran trk_g1  find trk_vg   at=$&trk_tb
meas tran trk_o1  find trk_out  at=$&trk_tb
meas tran trk_i0  avg  trk_idd  from=$&trk_tc to=$&trk_ta
foreach trk_name trk_d0 trk_r0 trk_g0 trk_o0 trk_g1 trk_o1 trk_i0
  let trk_l = 0
  let trk_l = length($trk_name)
  if trk_l < 1
    echo Error: track.inc could not measure $trk_name
    quit 1
  end
end
if abs(trk_g1 - trk_g0) < 1u
  echo Error: track.inc sees no step on vg
  quit 1
end

let trk_err  = 1e3*(trk_d0 - trk_r0)
let trk_gain = (trk_o1 - trk_o0)/(trk_g1 - trk_g0)
let trk_ua   = 1e6*abs(trk_i0)
echo err_mv = $&trk_err
echo track_gain = $&trk_gain
echo idd_ua = $&trk_ua

* settling after each edge
let set_sig = trk_diff
let set_tol = trk_tol
let set_t0  = trk_up
let set_t1  = trk_down - 0.1u
source benches/lib/settle.inc
echo settle_us = $&set_us
let set_t0  = trk_down
let set_t1  = trk_down + trk_w - 0.1u
source benches/lib/settle.inc
echo settle_us = $&set_us
