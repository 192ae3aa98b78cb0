* ==============================================================================
* cell_timing.sp  LO path, data clocks and one cell of each word
* ==============================================================================

* ==============================================================================
* Include
* ==============================================================================
.include lo.sp

* ==============================================================================
* Parameters
* ==============================================================================
* The LO buffers and data clock buffers of the top level drive one cell of
* each word, with the rest of the array's driver and flop inputs lumped on
* their lines. The bit is held at 1 and the sign toggles every data period,
* so that each change shows as a shortened pulse on P1 or N1 of each half.
* The decoder's outputs change tdec after CLK_D's falling edge, the bound
* that the flow's constraints put on the routed logic's clock-to-output time
* through its output buffer. dclk moves CLK_D early or late.
.param flo    = 433.92e6
.param tlo    = {1/flo}
.param tedge  = 50p
.param tstart = 20n
.param clkrun = 0
.param dclk   = 0
.param tdec   = 2.5n

* ==============================================================================
* Forces
* ==============================================================================
vdd    vdd   0 {vdd}
vbit   bit_s 0 {vdd}
vsign  sign_s 0 pulse(0 {vdd} {tstart+11*tlo/8+dclk+tdec-8*tlo} {tedge} {tedge} {4*tlo-tedge} {8*tlo})

* ------------------------------------------------------------------------------
* Decoder outputs through the logic's buffers
* ------------------------------------------------------------------------------
xbuf_bit  bit_s  0 0 vdd vdd bit  sky130_fd_sc_hd__buf_2
xbuf_sign sign_s 0 0 vdd vdd sign sky130_fd_sc_hd__buf_2

* ==============================================================================
* Device under test
* ==============================================================================
xlo_i   lo_i  vdd   lo_a   vdd 0 ashmap_lobuf
xlo_ib  lo_ib vdd   lob_a  vdd 0 ashmap_lobuf
xlo_q   lo_q  vdd   lo_b   vdd 0 ashmap_lobuf
xlo_qb  lo_qb vdd   lob_b  vdd 0 ashmap_lobuf
xclk1   lo_i  clk_d clk1   vdd 0 ashmap_clkbuf
xclk2   lo_q  clk_d clk2   vdd 0 ashmap_clkbuf

xcell_a bit sign clk1 clk2 lo_a lob_a ga7 ga6 ga5 ga4 ga3 ga2 ga1 ga0 vdd 0 ashmap_cell_logic
xcell_b bit sign clk1 clk2 lo_b lob_b gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdd 0 ashmap_cell_logic

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Each switch gate carries a thermometer quad switch (4 um by 0.15 um) and its
* wire. The lines carry nine more cells' drivers (four inputs of about 3 fF
* each) or 19 more cells' flops (two clock inputs of about 6 fF each), with
* the top level's wire estimates.
.param cgate = 10f
cga0 ga0 0 {cgate}
cga1 ga1 0 {cgate}
cga2 ga2 0 {cgate}
cga3 ga3 0 {cgate}
cga4 ga4 0 {cgate}
cga5 ga5 0 {cgate}
cga6 ga6 0 {cgate}
cga7 ga7 0 {cgate}
cgb0 gb0 0 {cgate}
cgb1 gb1 0 {cgate}
cgb2 gb2 0 {cgate}
cgb3 gb3 0 {cgate}
cgb4 gb4 0 {cgate}
cgb5 gb5 0 {cgate}
cgb6 gb6 0 {cgate}
cgb7 gb7 0 {cgate}
cl_lo_a  lo_a  0 {60f+9*4*3f}
cl_lob_a lob_a 0 {60f+9*4*3f}
cl_lo_b  lo_b  0 {60f+9*4*3f}
cl_lob_b lob_b 0 {60f+9*4*3f}
cl_clk1  clk1  0 {60f+19*2*6f}
cl_clk2  clk2  0 {60f+19*2*6f}
