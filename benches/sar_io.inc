* runsar_sar in Icarus through d_cosim, with bridges and kit buffers on VDDD
* The including deck sets vddd and has the standard cells.

.subckt runsar_sar_io CLK PD TM TC7 TC6 TC5 TC4 TC3 TC2 TC1 TC0 CMPIN
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE CMP
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 SAMPLE FIRE VDDD VSS

* inputs, MSB of the input vector first
* The inputs reach the logic 10 ps after they cross VDDD/2. With 1 ps the
* convert run at ss, 1.08 V, -40 C stopped with 'timestep too small' just as
* CLK crossed the threshold at 4.48 us, and so did the same run with bcs
* passives.
Ainputs [CMPIN TC7 TC6 TC5 TC4 TC3 TC2 TC1 TC0 TM PD CLK]
+ [d_cmp d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_tm d_pd d_clk] sar_in
.model sar_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* logic
Asar [d_cmp d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_tm d_pd d_clk]
+ [d_fire d_sample d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_cmp_out d_done d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/runsar_sar.vvp"] delay=300p

* outputs
Aoutputs [d_fire d_sample d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_cmp_out d_done d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [fire_bridge sample_bridge dac7_bridge dac6_bridge dac5_bridge dac4_bridge dac3_bridge dac2_bridge
+ dac1_bridge dac0_bridge cmp_bridge done_bridge code7_bridge code6_bridge code5_bridge code4_bridge
+ code3_bridge code2_bridge code1_bridge code0_bridge] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=50p t_fall=50p

* buffers, x1 into the core, x2 onto the macro pins
Xfire    FIRE   fire_bridge   VDDD VSS sg13g2_buf_1
Xsample  SAMPLE sample_bridge VDDD VSS sg13g2_buf_1
Xdac7    DAC7   dac7_bridge   VDDD VSS sg13g2_buf_1
Xdac6    DAC6   dac6_bridge   VDDD VSS sg13g2_buf_1
Xdac5    DAC5   dac5_bridge   VDDD VSS sg13g2_buf_1
Xdac4    DAC4   dac4_bridge   VDDD VSS sg13g2_buf_1
Xdac3    DAC3   dac3_bridge   VDDD VSS sg13g2_buf_1
Xdac2    DAC2   dac2_bridge   VDDD VSS sg13g2_buf_1
Xdac1    DAC1   dac1_bridge   VDDD VSS sg13g2_buf_1
Xdac0    DAC0   dac0_bridge   VDDD VSS sg13g2_buf_1
Xcmp     CMP    cmp_bridge    VDDD VSS sg13g2_buf_2
Xdone    DONE   done_bridge   VDDD VSS sg13g2_buf_2
Xcode7   CODE7  code7_bridge  VDDD VSS sg13g2_buf_2
Xcode6   CODE6  code6_bridge  VDDD VSS sg13g2_buf_2
Xcode5   CODE5  code5_bridge  VDDD VSS sg13g2_buf_2
Xcode4   CODE4  code4_bridge  VDDD VSS sg13g2_buf_2
Xcode3   CODE3  code3_bridge  VDDD VSS sg13g2_buf_2
Xcode2   CODE2  code2_bridge  VDDD VSS sg13g2_buf_2
Xcode1   CODE1  code1_bridge  VDDD VSS sg13g2_buf_2
Xcode0   CODE0  code0_bridge  VDDD VSS sg13g2_buf_2

.ends runsar_sar_io
