* slice.sp  Two-cell slice of the array at the image bench's tone

* ==============================================================================
* Include
* ==============================================================================
.include tone_bits_slice.sp

* ==============================================================================
* Parameters
* ==============================================================================
* A design aid, not a sign-off bench. Cell 3 of each word (the lowest
* thermometer bit) switches with real cell logic, every other cell sits in the
* array with its gates tied, and the cell logic that it leaves out is lumped
* onto the LO lines and data clocks. The bias chain above the range mirror is
* replaced by the trim DAC's current at the reset code. The record is the
* differential current of the two switching cells on top of the static rest.
.param range  = 0
.param tstart = 0.3u
.param flo    = 433.92e6
.param tlo    = {1/flo}
.param tedge  = 50p
.param iref   = 64.5u

.include ../common/lo.sp

* ==============================================================================
* Forces
* ==============================================================================
vdd    vdd    0 {vdd}
vddio  vddio  0 {vddio}
vrange range  0 {range > 0.5 ? vdd : 0}
iit    it     0 {iref}
vtrip  iref_ext 0 {vdd/2}
vsense_p outp vddio 0
vsense_n outn vddio 0
von    on_s   0 {vdd}
ron    on_s   on 1k

* ------------------------------------------------------------------------------
* Bits through the logic's output buffers
* ------------------------------------------------------------------------------
xbuf_a  d_a3 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbuf_as d_as 0 0 vdd vdd as sky130_fd_sc_hd__buf_2
xbuf_b  d_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_bs d_bs 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2

* ==============================================================================
* Device under test
* ==============================================================================
xlo_i   lo_i  vdd   lo_a   vdd 0 ashmap_lobuf
xlo_ib  lo_ib vdd   lob_a  vdd 0 ashmap_lobuf
xlo_q   lo_q  vdd   lo_b   vdd 0 ashmap_lobuf
xlo_qb  lo_qb vdd   lob_b  vdd 0 ashmap_lobuf
xclk1   lo_i  clk_d clk1   vdd 0 ashmap_clkbuf
xclk2   lo_q  clk_d clk2   vdd 0 ashmap_clkbuf

xcell_a a3 as clk1 clk2 lo_a lob_a ga7 ga6 ga5 ga4 ga3 ga2 ga1 ga0 vdd 0 ashmap_cell_logic
xcell_b b3 bs clk1 clk2 lo_b lob_b gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdd 0 ashmap_cell_logic

xbias  vdd vddio 0 im vb vcasa range ashmap_casbias
xcore  vdd 0 outp outn vb it im range iref_ext
+ 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on
+ ga7 ga6 ga5 ga4 ga3 ga2 ga1 ga0
+ 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on
+ gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0
+ vcasa ashmap_core
xbin_a  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on ashmap_binary
xbin_b  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on ashmap_binary

* ------------------------------------------------------------------------------
* Lumped loads
* ------------------------------------------------------------------------------
* Nine more cells on each LO line (four driver inputs of about 3 fF each) and
* 19 more cells on each data clock (two flops of about 6 fF each), with the
* wire estimates of the top level.
cl_lo_a  lo_a  0 {60f+9*4*3f}
cl_lob_a lob_a 0 {60f+9*4*3f}
cl_lo_b  lo_b  0 {60f+9*4*3f}
cl_lob_b lob_b 0 {60f+9*4*3f}
cl_clk1  clk1  0 {60f+19*2*6f}
cl_clk2  clk2  0 {60f+19*2*6f}
cw_outp  outp  0 300f
cw_outn  outn  0 300f
cw_vb    vb    0 150f

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1

save vsense_p#branch vsense_n#branch lo_a lob_a clk1 clk2 ga0 ga3
tran 20p 420n 0 10n
let idiff = i(vsense_n) - i(vsense_p)
wrdata slice.txt idiff
wrdata slice_edges.txt v(lo_a) v(lob_a) v(clk1) v(clk2) v(ga0) v(ga3)
rusage all
.endc

.end
