* ==============================================================================
* rig.sp  Supplies, balun and the top level
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param flo    = 433.92e6
.param tlo    = {1/flo}
.param tedge  = 50p
.param iu     = {range > 0.5 ? 64.516e-6 : 16.129e-6}
.param rload  = {range > 0.5 ? 12 : 50}
.param wlo    = {2*3.14159265*flo}
.param lbalun = {rload/(20*wlo)}
.param cbalun = {1/(wlo*wlo*lbalun)}
.param tramp  = 1u
.param ramped = 0
.param trange = 1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Both supplies rise from 0 over tramp where a deck sets ramped = 1. The range
* pin goes high at trange where a deck moves it inside the run.
vdd    vdd    0 pwl(0 {ramped ? 0 : vdd} {tramp} {vdd})
vddio  vddio  0 pwl(0 {ramped ? 0 : vddio} {tramp} {vddio})
vrange rangeb 0 pwl(0 {range > 0.5 ? vdd : 0} {trange} {range > 0.5 ? vdd : 0} {trange+1n} {vdd})
rrange rangeb range 100

* ------------------------------------------------------------------------------
* Balun
* ------------------------------------------------------------------------------
* Parallel tank of loaded Q 20 at the LO, fed at its centre tap from VDDIO.
* The pin currents are read through vsense_p and vsense_n.
vsense_p outp outp_b 0
vsense_n outn outn_b 0
lbal_p  outp_b vddio {lbalun/2}
lbal_n  outn_b vddio {lbalun/2}
cbal    outp_b outn_b {cbalun}
rbal    outp_b outn_b {rload}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut vdd 0 vddio outp outn lo_i lo_ib lo_q lo_qb clk_d
+ a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 as
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bs
+ trim4 trim3 trim2 trim1 trim0 trim_half range s_hold cmp_clk cmp_out iref_ext
+ ashmapbias
