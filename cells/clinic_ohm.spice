* ---------------------------------------------------------------------------
* clinic_ohm.spice    readout channel top level
* ---------------------------------------------------------------------------
* Wires the leaf cells and carries the estimated wire loads. The sequencer is
* RTL, co-simulated through d_cosim. Its bridge outputs reach the cells
* through series resistors that stand for a standard cell's drive.

.subckt clinic_ohm VDD VSS VREF VDUMP IREF SNS_P SNS_N CLK RST_N SEARCH RANGE1 RANGE0
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 CODE12 VALID OVER
+ DAC_CODE0 DAC_CODE1 DAC_CODE2 DAC_CODE3 DAC_CODE4 DAC_CODE5 DAC_CODE6 DAC_CODE7
+ GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xbias   IREF RANGE1 RANGE0 ib_ota ib_int1a ib_int1b ib_int2 ib_dac ib_fb VDD VSS bias_gen
xdiv    VREF tap VSS vdiv
xbota   SNS_P VREF tap SNS_N ib_ota VDD VSS bias_ota

* ---------------------------------------------------------------------------
* Baseline DAC
* ---------------------------------------------------------------------------
xdbias  ib_dac RANGE1 RANGE0 vbp vbc VDD VSS dac_bias
xarray  vbp vbc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 VDD dac_array
xsteer  d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 half_a SNS_P VDUMP VDD VSS dac_steer

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------
xfb     SNS_P VDUMP fb_up_a fb_en_a ib_fb VDD VSS fb_dac
xint1   VREF SNS_P v1 int_rst_a ib_int1a ib_int1b VDD VSS int1_ota
xc1     SNS_P v1 VDUMP int_rst_a RANGE1 RANGE0 VDD VSS cap_bank
xnet    v1 vg2 v2 int_rst_a VDD VSS int2_net
xint2   VREF vg2 v2 ib_int2 VDD VSS int2_ota
xcmp    VREF v2 CLK comp VDD VSS comparator

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_vg   SNS_P   VSS  400f   $ array output bus and feedback DAC
cw_sn   SNS_N   VSS  100f
cw_v1   v1      VSS  100f
cw_vg2  vg2     VSS   50f
cw_v2   v2      VSS   50f
cw_tap  tap     VSS   50f
cw_cmp  comp    VSS   20f

* Control lines from the sequencer
cw_t0        t0        VSS   20f
cw_t1        t1        VSS   20f
cw_t2        t2        VSS   20f
cw_t3        t3        VSS   20f
cw_t4        t4        VSS   20f
cw_t5        t5        VSS   20f
cw_t6        t6        VSS   20f
cw_t7        t7        VSS   20f
cw_t8        t8        VSS   20f
cw_t9        t9        VSS   20f
cw_t10       t10       VSS   20f
cw_t11       t11       VSS   20f
cw_t12       t12       VSS   20f
cw_t13       t13       VSS   20f
cw_t14       t14       VSS   20f
cw_b0        b0        VSS   20f
cw_b1        b1        VSS   20f
cw_b2        b2        VSS   20f
cw_b3        b3        VSS   20f
cw_half_a    half_a    VSS   20f
cw_int_rst_a int_rst_a VSS   20f
cw_fb_en_a   fb_en_a   VSS   20f
cw_fb_up_a   fb_up_a   VSS   20f

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* Pins and comparator into the logic, one threshold at half the supply
xclk    CLK clk_seq VDD VSS clk_buf
cw_clk  clk_seq VSS 20f
aseq_in  [clk_seq RST_N SEARCH RANGE1 RANGE0 comp GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0]
+         [clk_d rst_n_d search_d rng1_d rng0_d comp_d gain6_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* Sequencer in Icarus; each list is most significant bit first
aseq     [clk_d rst_n_d search_d rng1_d rng0_d comp_d gain6_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d]
+         [t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+          b3_d b2_d b1_d b0_d half_d int_rst_d fb_en_d fb_up_d
+          code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d over_d
+          dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer_cosim.vvp"]

* Controls to the cells, through a standard cell's drive
aseq_ctl [t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+          b3_d b2_d b1_d b0_d half_d int_rst_d fb_en_d fb_up_d]
+         [t14_o t13_o t12_o t11_o t10_o t9_o t8_o t7_o t6_o t5_o t4_o t3_o t2_o t1_o t0_o
+          b3_o b2_o b1_o b0_o half_o int_rst_o fb_en_o fb_up_o] seq_dac
rseq_t0    t0_o        t0         2k
rseq_t1    t1_o        t1         2k
rseq_t2    t2_o        t2         2k
rseq_t3    t3_o        t3         2k
rseq_t4    t4_o        t4         2k
rseq_t5    t5_o        t5         2k
rseq_t6    t6_o        t6         2k
rseq_t7    t7_o        t7         2k
rseq_t8    t8_o        t8         2k
rseq_t9    t9_o        t9         2k
rseq_t10   t10_o       t10        2k
rseq_t11   t11_o       t11        2k
rseq_t12   t12_o       t12        2k
rseq_t13   t13_o       t13        2k
rseq_t14   t14_o       t14        2k
rseq_b0    b0_o        b0         2k
rseq_b1    b1_o        b1         2k
rseq_b2    b2_o        b2         2k
rseq_b3    b3_o        b3         2k
rseq_half  half_o      half_a     2k
rseq_rst   int_rst_o   int_rst_a  2k
rseq_en    fb_en_o     fb_en_a    2k
rseq_up    fb_up_o     fb_up_a    2k

* Results to the pins
aseq_res [code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+          valid_d over_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d]
+         [CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+          VALID OVER DAC_CODE7 DAC_CODE6 DAC_CODE5 DAC_CODE4 DAC_CODE3 DAC_CODE2 DAC_CODE1 DAC_CODE0] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.ends clinic_ohm
