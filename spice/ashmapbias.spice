* ==============================================================================
* ashmapbias.spice  Top level of the IQ-mapping transmit DAC
* ==============================================================================

.subckt ashmapbias VDD VSS VDDIO OUTP OUTN LO_I LO_IB LO_Q LO_QB CLK_D
+ A_BIT9 A_BIT8 A_BIT7 A_BIT6 A_BIT5 A_BIT4 A_BIT3 A_BIT2 A_BIT1 A_BIT0 A_SIGN
+ B_BIT9 B_BIT8 B_BIT7 B_BIT6 B_BIT5 B_BIT4 B_BIT3 B_BIT2 B_BIT1 B_BIT0 B_SIGN
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_HALF RANGE S_HOLD CMP_CLK CMP_OUT IREF_EXT

* ------------------------------------------------------------------------------
* Current chain
* ------------------------------------------------------------------------------
xref   VDD VSS iref ref_amp ref_amp ashmap_ref
xtrim  VDD VSS iref it TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_HALF ashmap_trimdac
xbias  VDD VDDIO VSS im vb vcasa RANGE ashmap_casbias
xcmp   VDD VSS IREF_EXT S_HOLD CMP_CLK CMP_OUT ashmap_cmp

* ------------------------------------------------------------------------------
* LO and data clock buffers
* ------------------------------------------------------------------------------
* Each data clock is its LO phase gated by the CLK_D window, so both take
* their edges from the LO through the same path, a quarter period apart,
* wherever CLK_D's edges fall inside the window.
xlo_i   LO_I  VDD   lo_a   VDD VSS ashmap_lobuf
xlo_ib  LO_IB VDD   lob_a  VDD VSS ashmap_lobuf
xlo_q   LO_Q  VDD   lo_b   VDD VSS ashmap_lobuf
xlo_qb  LO_QB VDD   lob_b  VDD VSS ashmap_lobuf
xclk1   LO_I  CLK_D clk1   VDD VSS ashmap_clkbuf
xclk2   LO_Q  CLK_D clk2   VDD VSS ashmap_clkbuf

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xcore VDD VSS OUTP OUTN vb it im RANGE IREF_EXT
+ ga55 ga54 ga53 ga52 ga51 ga50 ga49 ga48 ga47 ga46 ga45 ga44 ga43 ga42
+ ga41 ga40 ga39 ga38 ga37 ga36 ga35 ga34 ga33 ga32 ga31 ga30 ga29 ga28
+ ga27 ga26 ga25 ga24 ga23 ga22 ga21 ga20 ga19 ga18 ga17 ga16 ga15 ga14
+ ga13 ga12 ga11 ga10 ga9 ga8 ga7 ga6 ga5 ga4 ga3 ga2 ga1 ga0
+ gb55 gb54 gb53 gb52 gb51 gb50 gb49 gb48 gb47 gb46 gb45 gb44 gb43 gb42
+ gb41 gb40 gb39 gb38 gb37 gb36 gb35 gb34 gb33 gb32 gb31 gb30 gb29 gb28
+ gb27 gb26 gb25 gb24 gb23 gb22 gb21 gb20 gb19 gb18 gb17 gb16 gb15 gb14
+ gb13 gb12 gb11 gb10 gb9 gb8 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0
+ vcasa ashmap_core
xbinary_a VSS OUTP OUTN vb vcasa
+ ta23 ta22 ta21 ta20 ta19 ta18 ta17 ta16 ta15 ta14 ta13 ta12
+ ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ ashmap_binary
xbinary_b VSS OUTP OUTN vb vcasa
+ tb23 tb22 tb21 tb20 tb19 tb18 tb17 tb16 tb15 tb14 tb13 tb12
+ tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ ashmap_binary

* ------------------------------------------------------------------------------
* Cell logic
* ------------------------------------------------------------------------------
xcell_a9 A_BIT9 A_SIGN clk1 clk2 lo_a lob_a ga55 ga54 ga53 ga52 ga51 ga50 ga49 ga48 VDD VSS ashmap_cell_logic
xcell_a8 A_BIT8 A_SIGN clk1 clk2 lo_a lob_a ga47 ga46 ga45 ga44 ga43 ga42 ga41 ga40 VDD VSS ashmap_cell_logic
xcell_a7 A_BIT7 A_SIGN clk1 clk2 lo_a lob_a ga39 ga38 ga37 ga36 ga35 ga34 ga33 ga32 VDD VSS ashmap_cell_logic
xcell_a6 A_BIT6 A_SIGN clk1 clk2 lo_a lob_a ga31 ga30 ga29 ga28 ga27 ga26 ga25 ga24 VDD VSS ashmap_cell_logic
xcell_a5 A_BIT5 A_SIGN clk1 clk2 lo_a lob_a ga23 ga22 ga21 ga20 ga19 ga18 ga17 ga16 VDD VSS ashmap_cell_logic
xcell_a4 A_BIT4 A_SIGN clk1 clk2 lo_a lob_a ga15 ga14 ga13 ga12 ga11 ga10 ga9 ga8 VDD VSS ashmap_cell_logic
xcell_a3 A_BIT3 A_SIGN clk1 clk2 lo_a lob_a ga7 ga6 ga5 ga4 ga3 ga2 ga1 ga0 VDD VSS ashmap_cell_logic
xcell_a2 A_BIT2 A_SIGN clk1 clk2 lo_a lob_a ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0 VDD VSS ashmap_cell_logic
xcell_a1 A_BIT1 A_SIGN clk1 clk2 lo_a lob_a ta15 ta14 ta13 ta12 ta11 ta10 ta9 ta8 VDD VSS ashmap_cell_logic
xcell_a0 A_BIT0 A_SIGN clk1 clk2 lo_a lob_a ta23 ta22 ta21 ta20 ta19 ta18 ta17 ta16 VDD VSS ashmap_cell_logic
xcell_b9 B_BIT9 B_SIGN clk1 clk2 lo_b lob_b gb55 gb54 gb53 gb52 gb51 gb50 gb49 gb48 VDD VSS ashmap_cell_logic
xcell_b8 B_BIT8 B_SIGN clk1 clk2 lo_b lob_b gb47 gb46 gb45 gb44 gb43 gb42 gb41 gb40 VDD VSS ashmap_cell_logic
xcell_b7 B_BIT7 B_SIGN clk1 clk2 lo_b lob_b gb39 gb38 gb37 gb36 gb35 gb34 gb33 gb32 VDD VSS ashmap_cell_logic
xcell_b6 B_BIT6 B_SIGN clk1 clk2 lo_b lob_b gb31 gb30 gb29 gb28 gb27 gb26 gb25 gb24 VDD VSS ashmap_cell_logic
xcell_b5 B_BIT5 B_SIGN clk1 clk2 lo_b lob_b gb23 gb22 gb21 gb20 gb19 gb18 gb17 gb16 VDD VSS ashmap_cell_logic
xcell_b4 B_BIT4 B_SIGN clk1 clk2 lo_b lob_b gb15 gb14 gb13 gb12 gb11 gb10 gb9 gb8 VDD VSS ashmap_cell_logic
xcell_b3 B_BIT3 B_SIGN clk1 clk2 lo_b lob_b gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 VDD VSS ashmap_cell_logic
xcell_b2 B_BIT2 B_SIGN clk1 clk2 lo_b lob_b tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 VDD VSS ashmap_cell_logic
xcell_b1 B_BIT1 B_SIGN clk1 clk2 lo_b lob_b tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8 VDD VSS ashmap_cell_logic
xcell_b0 B_BIT0 B_SIGN clk1 clk2 lo_b lob_b tb23 tb22 tb21 tb20 tb19 tb18 tb17 tb16 VDD VSS ashmap_cell_logic

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* LO lines and data clocks each cross the 20 cells of the array, about 400 um
* of second metal. The outputs run from the drawn core to the pads on wide top
* metal. The core's own nets are extracted with its layout.
cw_lo_a   lo_a   VSS 60f
cw_lob_a  lob_a  VSS 60f
cw_lo_b   lo_b   VSS 60f
cw_lob_b  lob_b  VSS 60f
cw_clk1   clk1   VSS 60f
cw_clk2   clk2   VSS 60f
cw_outp   OUTP   VSS 300f
cw_outn   OUTN   VSS 300f
.ends
