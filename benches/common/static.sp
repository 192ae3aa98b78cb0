* ==============================================================================
* static.sp  Top with the LO held and the pins forced by the bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code   = 12
.param half   = 1
.param rload  = {range > 0.5 ? 12 : 50}
.param iu     = {range > 0.5 ? 64.516e-6 : 16.129e-6}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vddio  vddio  0 {vddio}

* ------------------------------------------------------------------------------
* Held LO, data clock and cell bits
* ------------------------------------------------------------------------------
* Every bit is 0, so each half cell splits its current between the legs and the
* sum of the pin currents is the whole array.
vlo_i   lo_i   0 {vdd}
vlo_ib  lo_ib  0 0
vlo_q   lo_q   0 0
vlo_qb  lo_qb  0 {vdd}
vclk_d  clk_d  0 0
vbits   bits   0 0

* ------------------------------------------------------------------------------
* Trim code, range and comparator controls
* ------------------------------------------------------------------------------
vtrim4  trim4  0 {vdd*floor(code/16)}
vtrim3  trim3  0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2  trim2  0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1  trim1  0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0  trim0  0 {vdd*(code-2*floor(code/2))}
vhalf   trim_half 0 {vdd*half}
vrange  range  0 {range > 0.5 ? vdd : 0}
vs_hold s_hold 0 {vdd}
vcmp    cmp_clk 0 0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The sense pin sits at the comparator's trip level, VDD/2, and vsense_s reads
* the replica current. The outputs see the balun's DC path to VDDIO.
vsense_s iref_ext_f iref_ext 0
vtrip    iref_ext_f 0 {vdd/2}
vsense_p outp vddio_p 0
vsense_n outn vddio_n 0
rbal_p   vddio_p vddio 0.1
rbal_n   vddio_n vddio 0.1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut vdd 0 vddio outp outn lo_i lo_ib lo_q lo_qb clk_d
+ bits bits bits bits bits bits bits bits bits bits bits
+ bits bits bits bits bits bits bits bits bits bits bits
+ trim4 trim3 trim2 trim1 trim0 trim_half range s_hold cmp_clk cmp_out iref_ext
+ ashmapbias
