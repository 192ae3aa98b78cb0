* ==============================================================================
* lo.sp  LO phases and data clock window, held until tstart
* ==============================================================================

* ------------------------------------------------------------------------------
* LO phases
* ------------------------------------------------------------------------------
* 50 ohm sources with 50 ps edges. Until tstart the LO is held with LO_I and
* LO_Q high, the one static state in which both data clocks follow CLK_D and
* every half keeps a conducting path. LO_I falls first at tstart and rises
* again half a period later, at tstart + tlo/2 + k tlo.
vlo_i   lo_i_s  0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_ib  lo_ib_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q   lo_q_s  0 pulse({vdd} 0 {tstart+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_qb  lo_qb_s 0 pulse(0 {vdd} {tstart+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo_i   lo_i_s  lo_i  50
rlo_ib  lo_ib_s lo_ib 50
rlo_q   lo_q_s  lo_q  50
rlo_qb  lo_qb_s lo_qb 50

* ------------------------------------------------------------------------------
* Data clock window
* ------------------------------------------------------------------------------
* CLK_D is one LO period wide, once every four, with both edges in the middle
* of the quarter in which LO_I and LO_Q are both low (tlo/8 before LO_I
* rises). While the LO is held both data clocks follow CLK_D, which runs on
* the same grid from clkrun, so that held words reach the cells. dclk moves
* it early (negative) or late.
.param dclk   = 0
.param clkrun = 0
vclk_d  clk_d_s 0 pulse(0 {vdd} {tstart+3*tlo/8+dclk-4*tlo*floor((tstart+3*tlo/8+dclk-clkrun)/(4*tlo))}
+ {tedge} {tedge} {tlo-tedge} {4*tlo})
rclk_d  clk_d_s clk_d 50
