* ---------------------------------------------------------------------------
* clk_buf.spice    clock buffer for the sequencer
* ---------------------------------------------------------------------------

.subckt clk_buf in out vdd vss
xp1  mid  in   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter
xn1  mid  in   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first inverter
xp2  out  mid  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the logic clock
xn2  out  mid  vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the logic clock
.ends clk_buf
