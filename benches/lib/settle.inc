*ng_script
* ---------------------------------------------------------------------------
* settle.inc    settling time of a step response
* ---------------------------------------------------------------------------
* Inputs: vector set_sig over time, the step time set_t0, the end of the
* window set_t1 and the band set_tol. The final value is the signal at the
* last point of the window, and the settling time runs from set_t0 to the
* last point outside the band. A signal still outside it in the last fifth
* of the window has not settled and reports the whole window. ngspice skips
* an expression on a missing vector without an error, so every input is
* checked here and a bad one stops the run with exit code 1.

* inputs
let set_n = 0
let set_n = length(set_sig)
if set_n < 2
  echo Error: settle.inc needs the vector set_sig
  quit 1
end
let set_w = 0
let set_w = set_t1 - set_t0
if set_w <= 0
  echo Error: settle.inc needs set_t0 before set_t1
  quit 1
end
let set_b = 0
let set_b = set_tol
if set_b <= 0
  echo Error: settle.inc needs a positive set_tol
  quit 1
end
if time[length(time)-1] < set_t1
  echo Error: settle.inc window ends after the simulation
  quit 1
end

* last point of the window
let set_k = length(time) - 1
while time[set_k] > set_t1
  let set_k = set_k - 1
end
let set_final = set_sig[set_k]

* last point outside the band
let set_out = set_t0
let set_busy = 1
while set_busy > 0
  if time[set_k] < set_t0
    let set_busy = 0
  else
    if abs(set_sig[set_k] - set_final) > set_tol
      let set_out = time[set_k]
      let set_busy = 0
    end
  end
  let set_k = set_k - 1
  if set_k < 0
    let set_busy = 0
  end
end

let set_time = set_out - set_t0
if set_out > set_t1 - 0.2*set_w
  echo Warning: settle.inc signal has not settled within the window
  let set_time = set_w
end
let set_us = 1e6*set_time
