bias amplifier input-referred offset
* ---------------------------------------------------------------------------
* bias_offset.sp    bias amplifier offset at 1 MOhm
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Sensor and amplifier
* ---------------------------------------------------------------------------
* VG is held at VREF, as int1 holds it. The offset is read against
* v(vref) - v(tap) rather than VREF/3, so the divider's own error stays out.
vdd   vdd  0    {vdd}
vref  vref 0    {vref}
vvg   vg   vref 0
xdiv  vref tap  0 vdiv
iib   ib   0    100n
xota  vg   vref tap out ib vdd 0 bias_ota
rsns  out  vg   1meg
csns  out  0    5p

.control
set num_threads=1
op

* one figure per run
let offset_n = 0
let offset_n = length(v(out))*length(v(tap))
if offset_n < 1
  echo Error: bias_offset.sp has no operating point of out and tap
  quit 1
end
let offset = 1e3*((v(vg) - v(out)) - (v(vref) - v(tap)))
echo offset_mv = $&offset
.endc
.end
