* ==============================================================================
* ashmap_logic_io.spice  Co-simulated logic with kit output buffers
* ==============================================================================

.subckt ashmap_logic_io VDD VSS
+ CLK_D CLK_T RST_N RANGE TRIM_START CMP_OUT WORD_A6 WORD_A5 WORD_A4
+ WORD_A3 WORD_A2 WORD_A1 WORD_A0 WORD_B6 WORD_B5 WORD_B4 WORD_B3 WORD_B2
+ WORD_B1 WORD_B0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_HALF S_HOLD CMP_CLK TRIM_DONE TRIM_SAT
+ A_BIT9 A_BIT8 A_BIT7 A_BIT6 A_BIT5 A_BIT4 A_BIT3 A_BIT2 A_BIT1 A_BIT0
+ A_SIGN B_BIT9 B_BIT8 B_BIT7 B_BIT6 B_BIT5 B_BIT4 B_BIT3 B_BIT2 B_BIT1
+ B_BIT0 B_SIGN

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
aadc [CLK_D CLK_T RST_N RANGE TRIM_START CMP_OUT WORD_A6 WORD_A5 WORD_A4 WORD_A3 WORD_A2 WORD_A1 WORD_A0 WORD_B6 WORD_B5 WORD_B4 WORD_B3 WORD_B2 WORD_B1 WORD_B0]
+ [d_clk_d d_clk_t d_rst_n d_range d_trim_start d_cmp_out d_word_a6 d_word_a5 d_word_a4 d_word_a3 d_word_a2 d_word_a1 d_word_a0 d_word_b6 d_word_b5 d_word_b4 d_word_b3 d_word_b2 d_word_b1 d_word_b0] logic_in
.model logic_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The node lists run from the most significant bit of each vector down.
acosim [d_clk_d d_clk_t d_rst_n d_range d_trim_start d_cmp_out d_word_a6 d_word_a5 d_word_a4 d_word_a3 d_word_a2 d_word_a1 d_word_a0 d_word_b6 d_word_b5 d_word_b4 d_word_b3 d_word_b2 d_word_b1 d_word_b0]
+ [o_trim4 o_trim3 o_trim2 o_trim1 o_trim0 o_trim_half o_s_hold o_cmp_clk o_trim_done o_trim_sat o_a_bit9 o_a_bit8 o_a_bit7 o_a_bit6 o_a_bit5 o_a_bit4 o_a_bit3 o_a_bit2 o_a_bit1 o_a_bit0 o_a_sign o_b_bit9 o_b_bit8 o_b_bit7 o_b_bit6 o_b_bit5 o_b_bit4 o_b_bit3 o_b_bit2 o_b_bit1 o_b_bit0 o_b_sign] null logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ashmap_logic.vvp"]

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* dac_bridge defaults to 1 ns edges, so the edges are set here, and a kit
* buffer always drives the analog top.
adac [o_trim4 o_trim3 o_trim2 o_trim1 o_trim0 o_trim_half o_s_hold o_cmp_clk o_trim_done o_trim_sat o_a_bit9 o_a_bit8 o_a_bit7 o_a_bit6 o_a_bit5 o_a_bit4 o_a_bit3 o_a_bit2 o_a_bit1 o_a_bit0 o_a_sign o_b_bit9 o_b_bit8 o_b_bit7 o_b_bit6 o_b_bit5 o_b_bit4 o_b_bit3 o_b_bit2 o_b_bit1 o_b_bit0 o_b_sign]
+ [b_trim4 b_trim3 b_trim2 b_trim1 b_trim0 b_trim_half b_s_hold b_cmp_clk b_trim_done b_trim_sat b_a_bit9 b_a_bit8 b_a_bit7 b_a_bit6 b_a_bit5 b_a_bit4 b_a_bit3 b_a_bit2 b_a_bit1 b_a_bit0 b_a_sign b_b_bit9 b_b_bit8 b_b_bit7 b_b_bit6 b_b_bit5 b_b_bit4 b_b_bit3 b_b_bit2 b_b_bit1 b_b_bit0 b_b_sign] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
xbuf_trim4      b_trim4      VSS VSS VDD VDD TRIM4      sky130_fd_sc_hd__buf_2
xbuf_trim3      b_trim3      VSS VSS VDD VDD TRIM3      sky130_fd_sc_hd__buf_2
xbuf_trim2      b_trim2      VSS VSS VDD VDD TRIM2      sky130_fd_sc_hd__buf_2
xbuf_trim1      b_trim1      VSS VSS VDD VDD TRIM1      sky130_fd_sc_hd__buf_2
xbuf_trim0      b_trim0      VSS VSS VDD VDD TRIM0      sky130_fd_sc_hd__buf_2
xbuf_trim_half  b_trim_half  VSS VSS VDD VDD TRIM_HALF  sky130_fd_sc_hd__buf_2
xbuf_s_hold     b_s_hold     VSS VSS VDD VDD S_HOLD     sky130_fd_sc_hd__buf_2
xbuf_cmp_clk    b_cmp_clk    VSS VSS VDD VDD CMP_CLK    sky130_fd_sc_hd__buf_2
xbuf_trim_done  b_trim_done  VSS VSS VDD VDD TRIM_DONE  sky130_fd_sc_hd__buf_2
xbuf_trim_sat   b_trim_sat   VSS VSS VDD VDD TRIM_SAT   sky130_fd_sc_hd__buf_2
xbuf_a_bit9     b_a_bit9     VSS VSS VDD VDD A_BIT9     sky130_fd_sc_hd__buf_2
xbuf_a_bit8     b_a_bit8     VSS VSS VDD VDD A_BIT8     sky130_fd_sc_hd__buf_2
xbuf_a_bit7     b_a_bit7     VSS VSS VDD VDD A_BIT7     sky130_fd_sc_hd__buf_2
xbuf_a_bit6     b_a_bit6     VSS VSS VDD VDD A_BIT6     sky130_fd_sc_hd__buf_2
xbuf_a_bit5     b_a_bit5     VSS VSS VDD VDD A_BIT5     sky130_fd_sc_hd__buf_2
xbuf_a_bit4     b_a_bit4     VSS VSS VDD VDD A_BIT4     sky130_fd_sc_hd__buf_2
xbuf_a_bit3     b_a_bit3     VSS VSS VDD VDD A_BIT3     sky130_fd_sc_hd__buf_2
xbuf_a_bit2     b_a_bit2     VSS VSS VDD VDD A_BIT2     sky130_fd_sc_hd__buf_2
xbuf_a_bit1     b_a_bit1     VSS VSS VDD VDD A_BIT1     sky130_fd_sc_hd__buf_2
xbuf_a_bit0     b_a_bit0     VSS VSS VDD VDD A_BIT0     sky130_fd_sc_hd__buf_2
xbuf_a_sign     b_a_sign     VSS VSS VDD VDD A_SIGN     sky130_fd_sc_hd__buf_2
xbuf_b_bit9     b_b_bit9     VSS VSS VDD VDD B_BIT9     sky130_fd_sc_hd__buf_2
xbuf_b_bit8     b_b_bit8     VSS VSS VDD VDD B_BIT8     sky130_fd_sc_hd__buf_2
xbuf_b_bit7     b_b_bit7     VSS VSS VDD VDD B_BIT7     sky130_fd_sc_hd__buf_2
xbuf_b_bit6     b_b_bit6     VSS VSS VDD VDD B_BIT6     sky130_fd_sc_hd__buf_2
xbuf_b_bit5     b_b_bit5     VSS VSS VDD VDD B_BIT5     sky130_fd_sc_hd__buf_2
xbuf_b_bit4     b_b_bit4     VSS VSS VDD VDD B_BIT4     sky130_fd_sc_hd__buf_2
xbuf_b_bit3     b_b_bit3     VSS VSS VDD VDD B_BIT3     sky130_fd_sc_hd__buf_2
xbuf_b_bit2     b_b_bit2     VSS VSS VDD VDD B_BIT2     sky130_fd_sc_hd__buf_2
xbuf_b_bit1     b_b_bit1     VSS VSS VDD VDD B_BIT1     sky130_fd_sc_hd__buf_2
xbuf_b_bit0     b_b_bit0     VSS VSS VDD VDD B_BIT0     sky130_fd_sc_hd__buf_2
xbuf_b_sign     b_b_sign     VSS VSS VDD VDD B_SIGN     sky130_fd_sc_hd__buf_2
.ends
