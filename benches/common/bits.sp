* ==============================================================================
* bits.sp  Decoded bits through the logic's output buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Bits and signs
* ------------------------------------------------------------------------------
* The PWL sources d_* stand for the decoder's registers, and each reaches the
* top through the same kit buffer as in the product.
xbuf_a9 d_a9 0 0 vdd vdd a9 sky130_fd_sc_hd__buf_2
xbuf_a8 d_a8 0 0 vdd vdd a8 sky130_fd_sc_hd__buf_2
xbuf_a7 d_a7 0 0 vdd vdd a7 sky130_fd_sc_hd__buf_2
xbuf_a6 d_a6 0 0 vdd vdd a6 sky130_fd_sc_hd__buf_2
xbuf_a5 d_a5 0 0 vdd vdd a5 sky130_fd_sc_hd__buf_2
xbuf_a4 d_a4 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_2
xbuf_a3 d_a3 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbuf_a2 d_a2 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xbuf_a1 d_a1 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xbuf_a0 d_a0 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xbuf_as d_as 0 0 vdd vdd as sky130_fd_sc_hd__buf_2
xbuf_b9 d_b9 0 0 vdd vdd b9 sky130_fd_sc_hd__buf_2
xbuf_b8 d_b8 0 0 vdd vdd b8 sky130_fd_sc_hd__buf_2
xbuf_b7 d_b7 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
xbuf_b6 d_b6 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
xbuf_b5 d_b5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xbuf_b4 d_b4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf_b3 d_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf_b2 d_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b1 d_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b0 d_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_bs d_bs 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Trim and comparator pins
* ------------------------------------------------------------------------------
* Reset code 12 without the half LSB, as the logic leaves them before a
* search, with S held at its trip level by the comparator's own hold. A deck
* that includes trim_search.sp searches from there and runs at the code
* found, with the half LSB, where the replica matches the bench's reference
* current within that half LSB. A deck that is given its code sets code and
* half instead.
.param code = 12
.param half = 0
vtrim4  trim4_s  0 {vdd*floor(code/16)}
vtrim3  trim3_s  0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2  trim2_s  0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1  trim1_s  0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0  trim0_s  0 {vdd*(code-2*floor(code/2))}
vhalf   half_s   0 {vdd*half}
vhold   hold_s   0 {vdd}
vcmpclk cmpclk_s 0 0
rtrim4  trim4_s  trim4  1k
rtrim3  trim3_s  trim3  1k
rtrim2  trim2_s  trim2  1k
rtrim1  trim1_s  trim1  1k
rtrim0  trim0_s  trim0  1k
rhalf   half_s   trim_half 1k
rhold   hold_s   s_hold    1k
rcmpclk cmpclk_s cmp_clk   1k
iref    0 iref_ext {8*iu}
cref    iref_ext 0 2p
