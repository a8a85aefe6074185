* ---------------------------------------------------------------------------
* comparator.spice    StrongARM latch with NAND set-reset latch
* ---------------------------------------------------------------------------

.subckt comparator inp inn clk out vdd vss

* clock buffer
xm1  clkb clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ control inverter
xm2  clkb clk  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ control inverter
xm3  clki clkb vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives tail and resets
xm4  clki clkb vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives tail and resets

* input resistors
* They keep the kickback off V2 and VREF and make the gate nodes less stiff,
* which avoids a timestep failure when VREF comes from a low impedance.
xr1  inp  gp   vss rppd w=0.5u l=38.5u                                                 $ 20 kOhm
xr2  inn  gn   vss rppd w=0.5u l=38.5u                                                 $ as xr1

* StrongARM latch, evaluates while clki is high
xm5  tail  clki  vss   vss sg13_lv_nmos w=0.3u  l=2u   as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ weak tail, slow decision, small kickback
xm6  xp   gp   tail vss sg13_lv_nmos w=4u   l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input pair
xm7  xn   gn   tail vss sg13_lv_nmos w=4u   l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xm6
xm8  op   on   xp   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
xm9  on   op   xn   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xm8
xm10 op   on   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
xm11 on   op   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xm10
xm12 op   clki vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset
xm13 on   clki vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset
xm14 xp   clki vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
xm15 xn   clki vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset

* set-reset latch, op low sets q
* The op and on gates sit at the foot of the NAND stacks, where their load
* does not depend on the latch state. Otherwise the latch gives hysteresis.
xm16 q    op   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND
xm17 q    qb   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND
xm18 q    qb   sq   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND
xm19 sq   op   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND
xm20 qb   on   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND
xm21 qb   q    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND
xm22 qb   q    sqb  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND
xm23 sqb  on   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NAND

* output
xm24 out  qb   vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output inverter
xm25 out  qb   vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter

.ends comparator
