*ng_script
* ---------------------------------------------------------------------------
* dda_loop.inc    loop gain of a DDA from closed-loop responses
* ---------------------------------------------------------------------------
* The feedback gate is inside the cell, so the loop is not broken. Three
* closed-loop transfers to out are taken instead: dda_ht from tap, dda_hg from
* vg and dda_hr from vref, each with the other inputs quiet, and dda_beta,
* the part of out that the sensor returns to vg. The mirror's share follows
* from the two halves of pair A, and the sensor path is added back at the end.
* The DC gain rests on the symmetry of the pairs to about 1e-3, so it reads
* low above some 60 dB. The margin near the crossing is not affected.

* inputs
let dda_n = 0
let dda_n = length(frequency)
foreach dda_name dda_ht dda_hg dda_hr dda_beta
  let dda_l = 0
  let dda_l = length($dda_name)
  if dda_l < dda_n
    echo Error: dda_loop.inc needs the AC vector $dda_name
    quit 1
  end
end
if dda_n < 2
  echo Error: dda_loop.inc needs an AC run
  quit 1
end

let dda_m    = -dda_hr/dda_hg
let dda_tb   = dda_m*dda_ht/(1 - dda_m*dda_ht)
let dda_ag   = dda_hg*(1 + dda_tb)
let dda_t    = dda_tb - dda_ag*dda_beta

* hand over to loop.inc as a return against a unit injection
let loop_inj = frequency/frequency
let loop_ret = -dda_t
let loop_out = dda_t
source benches/lib/loop.inc
