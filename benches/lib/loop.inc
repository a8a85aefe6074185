*ng_script
* ---------------------------------------------------------------------------
* loop.inc    loop gain and phase margin of an AC run
* ---------------------------------------------------------------------------
* Set loop_inj (injected side of the break), loop_ret (returned side) and
* loop_out (amplifier output) in the AC plot, then source this file. It
* prints gain_db, the amplifier gain at the lowest frequency, and pm_deg,
* the smallest margin over every frequency where |T| = |loop_ret/loop_inj|
* falls through 1. The inputs are removed afterwards, so that a later call
* whose let failed cannot reuse them.

* inputs
let loop_ok = 0
let loop_ok = length(loop_inj)*(length(loop_ret) = length(loop_inj))*(length(loop_out) = length(loop_inj))

if loop_ok < 2
  echo Error: loop.inc needs loop_inj and loop_ret and loop_out from one AC run
else

* loop gain, continuous phase from the lowest frequency
  let loop_t  = -loop_ret/loop_inj
  let loop_db = db(loop_t)
  let loop_ph = cph(loop_t)*180/pi
  let loop_f  = real(frequency)

* falling unity crossings, interpolated in log frequency
  let loop_n  = 0
  let loop_pm = 1e9
  let loop_fc = 0
  let loop_k  = 1
  while loop_k < length(loop_db)
    let loop_j = loop_k - 1
    if loop_db[loop_j] > 0
      if loop_db[loop_k] <= 0
        let loop_x  = loop_db[loop_j]/(loop_db[loop_j] - loop_db[loop_k])
        let loop_pc = 180 + loop_ph[loop_j] + loop_x*(loop_ph[loop_k] - loop_ph[loop_j])
        let loop_n  = loop_n + 1
        if loop_pc < loop_pm
          let loop_pm = loop_pc
          let loop_fc = loop_f[loop_j]*(loop_f[loop_k]/loop_f[loop_j])^loop_x
        end
      end
    end
    let loop_k = loop_k + 1
  end

  let loop_gain = db(loop_out[0]/loop_inj[0])
  echo gain_db = $&loop_gain
  if loop_n > 0
    echo pm_deg = $&loop_pm
    echo fc_hz = $&loop_fc
  else
    echo Error: the loop gain never falls through unity
  end
end

unlet loop_inj loop_ret loop_out
