* trim.sp  Trim search at both ranges, then the full scale of each word

* ==============================================================================
* Include
* ==============================================================================
.include ../spice/ashmapbias.spice
.include ../spice/ashmap_logic_io.spice
.include common/rig.sp

* ==============================================================================
* Parameters
* ==============================================================================
* Low-range search from 5 us, a burst of CLK_D and LO_Q at 18 us that loads
* (62,62) into the cells, then the LO held in two states. The range pin rises
* at 18.6 us, and the high-range search starts at 19 us. With LO_I high, word A
* adds its full scale to the differential current, and word B adds its own
* with LO_Q high or subtracts it with LO_Q low.
.param range  = 0
.param ramped = 1
.param trange = 18.6u
.param tburst = 18u

* ==============================================================================
* Forces
* ==============================================================================
vclk_t  clk_t      0 pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
vrst_n  rst_n      0 pwl(0 0 4u 0 4.01u {vdd})
vstart  trim_start 0 pwl(0 0 5u 0 5.01u {vdd} 6u {vdd} 6.01u 0 19u 0 19.01u {vdd} 20u {vdd} 20.01u 0)
iref    0 iref_ext pwl(0 {8*16.129u} {trange} {8*16.129u} {trange+10n} {8*64.516u})
cref    iref_ext 0 2p

* held LO, with the burst
vlo_i   lo_i_s  0 {vdd}
vlo_ib  lo_ib_s 0 0
vclk_d  clk_d_s 0 pwl(0 0 {tburst} 0 {tburst+tedge} {vdd} {tburst+2*tlo} {vdd} {tburst+2*tlo+tedge} 0
+ {tburst+4*tlo} 0 {tburst+4*tlo+tedge} {vdd} {tburst+6*tlo} {vdd} {tburst+6*tlo+tedge} 0
+ {tburst+8*tlo} 0 {tburst+8*tlo+tedge} {vdd} {tburst+10*tlo} {vdd} {tburst+10*tlo+tedge} 0)
vlo_q   lo_q_s  0 pwl(
+ 0 0
+ {tburst+0.25*tlo} 0 {tburst+0.25*tlo+tedge} {vdd} {tburst+0.75*tlo} {vdd} {tburst+0.75*tlo+tedge} 0
+ {tburst+1.25*tlo} 0 {tburst+1.25*tlo+tedge} {vdd} {tburst+1.75*tlo} {vdd} {tburst+1.75*tlo+tedge} 0
+ {tburst+2.25*tlo} 0 {tburst+2.25*tlo+tedge} {vdd} {tburst+2.75*tlo} {vdd} {tburst+2.75*tlo+tedge} 0
+ {tburst+3.25*tlo} 0 {tburst+3.25*tlo+tedge} {vdd} {tburst+3.75*tlo} {vdd} {tburst+3.75*tlo+tedge} 0
+ {tburst+4.25*tlo} 0 {tburst+4.25*tlo+tedge} {vdd} {tburst+4.75*tlo} {vdd} {tburst+4.75*tlo+tedge} 0
+ {tburst+5.25*tlo} 0 {tburst+5.25*tlo+tedge} {vdd} {tburst+5.75*tlo} {vdd} {tburst+5.75*tlo+tedge} 0
+ {tburst+6.25*tlo} 0 {tburst+6.25*tlo+tedge} {vdd} {tburst+6.75*tlo} {vdd} {tburst+6.75*tlo+tedge} 0
+ {tburst+7.25*tlo} 0 {tburst+7.25*tlo+tedge} {vdd} {tburst+7.75*tlo} {vdd} {tburst+7.75*tlo+tedge} 0
+ {tburst+8.25*tlo} 0 {tburst+8.25*tlo+tedge} {vdd} {tburst+8.75*tlo} {vdd} {tburst+8.75*tlo+tedge} 0
+ {tburst+9.25*tlo} 0 {tburst+9.25*tlo+tedge} {vdd} {tburst+9.75*tlo} {vdd} {tburst+9.75*tlo+tedge} 0
+ {tburst+10.25*tlo} 0 {tburst+10.25*tlo+tedge} {vdd} {tburst+10.75*tlo} {vdd} {tburst+10.75*tlo+tedge} 0
+ {tburst+11.25*tlo} 0 {tburst+11.25*tlo+tedge} {vdd} {tburst+11.75*tlo} {vdd} {tburst+11.75*tlo+tedge} 0+ 18.05u 0 18.0501u {vdd} 18.3u {vdd} 18.3001u 0 32u 0 32.0001u {vdd} 32.3u {vdd} 32.3001u 0)
vlo_qb  lo_qb_s 0 pwl(0 {vdd} 18.05u {vdd} 18.0501u 0 18.3u 0 18.3001u {vdd} 32u {vdd} 32.0001u 0
+ 32.3u 0 32.3001u {vdd})
rlo_i   lo_i_s  lo_i  50
rlo_ib  lo_ib_s lo_ib 50
rlo_q   lo_q_s  lo_q  50
rlo_qb  lo_qb_s lo_qb 50
rclk_d  clk_d_s clk_d 50

* both words at +62
vwa6 wa6 0 0
vwa5 wa5 0 {vdd}
vwa4 wa4 0 {vdd}
vwa3 wa3 0 {vdd}
vwa2 wa2 0 {vdd}
vwa1 wa1 0 {vdd}
vwa0 wa0 0 0
vwb6 wb6 0 0
vwb5 wb5 0 {vdd}
vwb4 wb4 0 {vdd}
vwb3 wb3 0 {vdd}
vwb2 wb2 0 {vdd}
vwb1 wb1 0 {vdd}
vwb0 wb0 0 0

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
option klu
save vsense_p#branch vsense_n#branch iref_ext trim4 trim3 trim2 trim1 trim0 trim_sat trim_done vdd
tran 10n 32.6u 0 10n
let idiff = i(vsense_n) - i(vsense_p)
let isum = -(i(vsense_n) + i(vsense_p))

* before the searches, from the summed array current
meas tran sum_low  avg isum from=4.5u to=4.9u
meas tran sum_high avg isum from=18.8u to=18.95u
let ifs_pre_low = sum_low * 62 / 126 * 1000
let ifs_pre_high = sum_high * 62 / 126 * 1000
echo "ifs_pre_low_ma = $&ifs_pre_low"
echo "ifs_pre_high_ma = $&ifs_pre_high"

* after the searches, each word on its own
meas tran low_plus   avg idiff from=18.2u  to=18.3u
meas tran low_minus  avg idiff from=18.45u to=18.55u
meas tran high_plus  avg idiff from=32.2u  to=32.3u
meas tran high_minus avg idiff from=32.45u to=32.55u
let fs_low_a = (low_plus + low_minus) / 2 * 1000
let fs_low_b = (low_plus - low_minus) / 2 * 1000
let fs_high_a = (high_plus + high_minus) / 2 * 1000
let fs_high_b = (high_plus - high_minus) / 2 * 1000
echo "ifs_low_ma = $&fs_low_a"
echo "ifs_low_ma = $&fs_low_b"
echo "ifs_high_ma = $&fs_high_a"
echo "ifs_high_ma = $&fs_high_b"

* codes, saturation flags and the sense node
meas tran vsup find v(vdd) at=17.9u
meas tran c4l find v(trim4) at=17.9u
meas tran c3l find v(trim3) at=17.9u
meas tran c2l find v(trim2) at=17.9u
meas tran c1l find v(trim1) at=17.9u
meas tran c0l find v(trim0) at=17.9u
meas tran satl find v(trim_sat) at=17.9u
meas tran donel find v(trim_done) at=17.9u
meas tran c4h find v(trim4) at=32.5u
meas tran c3h find v(trim3) at=32.5u
meas tran c2h find v(trim2) at=32.5u
meas tran c1h find v(trim1) at=32.5u
meas tran c0h find v(trim0) at=32.5u
meas tran sath find v(trim_sat) at=32.5u
meas tran doneh find v(trim_done) at=32.5u
meas tran s_max max v(iref_ext) from=5u to=32.6u
let code_low = round((16*c4l + 8*c3l + 4*c2l + 2*c1l + c0l) / vsup)
let code_high = round((16*c4h + 8*c3h + 4*c2h + 2*c1h + c0h) / vsup)
let sat_low = round(satl / vsup)
let sat_high = round(sath / vsup)
let done_low = round(donel / vsup)
let done_high = round(doneh / vsup)
echo "code_low = $&code_low"
echo "code_high = $&code_high"
echo "sat_low = $&sat_low"
echo "sat_high = $&sat_high"
echo "done_low = $&done_low"
echo "done_high = $&done_high"
echo "s_max_v = $&s_max"
.endc

.end
