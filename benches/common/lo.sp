* ==============================================================================
* lo.sp  Running LO phases and data clock from tstart
* ==============================================================================

* ------------------------------------------------------------------------------
* LO phases and data clock
* ------------------------------------------------------------------------------
* 50 ohm sources with 50 ps edges. Every phase holds still until tstart, with
* LO_I high and LO_Q low.
vlo_i   lo_i_s  0 pulse({vdd} 0 {tstart+tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_ib  lo_ib_s 0 pulse(0 {vdd} {tstart+tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q   lo_q_s  0 pulse(0 {vdd} {tstart+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_qb  lo_qb_s 0 pulse({vdd} 0 {tstart+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vclk_d  clk_d_s 0 pulse(0 {vdd} {tstart+tlo} {tedge} {tedge} {2*tlo-tedge} {4*tlo})
rlo_i   lo_i_s  lo_i  50
rlo_ib  lo_ib_s lo_ib 50
rlo_q   lo_q_s  lo_q  50
rlo_qb  lo_qb_s lo_qb 50
rclk_d  clk_d_s clk_d 50

