* ---------------------------------------------------------------------------
* comparator.spice    StrongARM latch with held output
* ---------------------------------------------------------------------------

.subckt comparator inp inn clk out vdd vss

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------

xm1  clkb clk  vdd  vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ squares the pin's slow edge
xm2  clkb clk  vss  vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xm1
xm3  clki clkb vdd  vdd sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ drives tail and resets
xm4  clki clkb vss  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xm3

* ---------------------------------------------------------------------------
* Input filters
* ---------------------------------------------------------------------------
* The kickback of each edge is common mode, but VREF and V2 restore it at
* very different rates. Each gate therefore holds its own 0.3 pF behind
* 20 kOhm, so both gates move alike during the decision (6 ns against
* under 2 ns) whatever drives the pins. Without the capacitors the threshold
* moves by about 10 mV.

xr1  inp  gp   vss  rppd     w=0.5u l=38.5u                                          $ 20 kOhm
xr2  inn  gn   vss  rppd     w=0.5u l=38.5u                                          $ as xr1
xc1  gp   vss       cap_cmim w=14u  l=14u                                            $ 0.29 pF
xc2  gn   vss       cap_cmim w=14u  l=14u                                            $ as xc1

* ---------------------------------------------------------------------------
* StrongARM latch, evaluates while clki is high
* ---------------------------------------------------------------------------

xm5  tail clki vss  vss sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ strong tail, fast regeneration
xm6  xp   gp   tail vss sg13_lv_nmos w=4u    l=0.26u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ input pair, 1 um2 for matching
xm7  xn   gn   tail vss sg13_lv_nmos w=4u    l=0.26u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ as xm6
xm8  op   on   xp   vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ regeneration, minimum length
xm9  on   op   xn   vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xm8
xm10 op   on   vdd  vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ regeneration, minimum length
xm11 on   op   vdd  vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xm10
xm12 op   clki vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ reset
xm13 on   clki vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ reset
xm14 xp   clki vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ reset
xm15 xn   clki vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ reset

* The tail is held at vdd in reset. Left alone it floats up to the gate
* voltage with every device on it off, and the kit's PSP model then stopped
* transients at a rising clock edge.
xm28 tail clki vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ tail hold, small to limit kickback

* ---------------------------------------------------------------------------
* Set drivers
* ---------------------------------------------------------------------------
* The inverters switch low, near 0.45 V, so a set pulse starts only once one
* side has clearly fallen and not during the common-mode dip of a small
* input.

xm16 dp   op   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, low threshold
xm17 dp   op   vss  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xm16
xm18 dn   on   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xm16
xm19 dn   on   vss  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xm16

* ---------------------------------------------------------------------------
* Output latch, op low sets q
* ---------------------------------------------------------------------------
* Set devices pull q or qb down against a weak keeper. There is no stacked
* device, so every node has a conducting path to a rail in every state.

xm20 qb   dp   vss  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ set, overrides the keeper
xm21 q    dn   vss  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ reset, as xm20
xm22 q    qb   vdd  vdd sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xm23 q    qb   vss  vss sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xm24 qb   q    vdd  vdd sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xm25 qb   q    vss  vss sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------

xm26 out  qb   vdd  vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ drives wire and bridge
xm27 out  qb   vss  vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xm26

.ends comparator
