* search.sp  Trim code of the corner and range for the model's decks

* ==============================================================================
* Parameters
* ==============================================================================
* The SAR's search by operating points (trim_search.sp) on the current chain,
* the array at a static code and the comparator, as the RF benches run it on
* the whole top level, without the cell logic and LO path that the search
* does not reach. The bench's reference current and the hold of S are those
* of the RF benches (bits.sp).
.param range = 0
.param iu    = {range > 0.5 ? 64.516e-6 : 16.129e-6}

* ==============================================================================
* Forces
* ==============================================================================
vdd    vdd    0 {vdd}
vddio  vddio  0 {vddio}
vrange range  0 {range > 0.5 ? vdd : 0}
von    on_s   0 {vdd}
ron    on_s   on 1k

* Reset code 12 without the half LSB, as the logic leaves them
vtrim4  trim4_s  0 0
vtrim3  trim3_s  0 {vdd}
vtrim2  trim2_s  0 {vdd}
vtrim1  trim1_s  0 0
vtrim0  trim0_s  0 0
vhalf   half_s   0 0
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

* Pins held at VDDIO
vsense_p outp vddio 0
vsense_n outn vddio 0

* ==============================================================================
* Device under test
* ==============================================================================
* The comparator sits in a one-instance wrapper named as in the top level,
* so that the search reads its trip level as xdut.xcmp.vt.
.subckt search_dut vdd vss iref_ext s_hold cmp_clk cmp_out
xcmp vdd vss iref_ext s_hold cmp_clk cmp_out ashmap_cmp
.ends
xdut    vdd 0 iref_ext s_hold cmp_clk cmp_out search_dut

xref    vdd 0 iref ref_amp ref_amp ashmap_ref
xtrim   vdd 0 iref it trim4 trim3 trim2 trim1 trim0 trim_half ashmap_trimdac
xbias   vdd vddio 0 im vb vcasa range ashmap_casbias
xcore   vdd 0 outp outn vb it im range iref_ext
+ 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on
+ 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on
+ vcasa ashmap_core
xbin_a  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on ashmap_binary
xbin_b  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on ashmap_binary

* ==============================================================================
* Control
* ==============================================================================
.include ../common/trim_search.sp

.end
