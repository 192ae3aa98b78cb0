* trim.sp  Trim search at both ranges, then the full scale of each word

* ==============================================================================
* Include
* ==============================================================================
.include ../spice/ashmap_logic_io.spice

* ==============================================================================
* Parameters
* ==============================================================================
* Both supplies ramp over the first microsecond, reset ends at 4 us, the
* low-range search starts at 5 us and the high-range search at 19 us, after
* the range pin rises at 18.6 us, while the bench's reference ramps to the
* high range over 300 ns. Each search is followed by two holds, one with word
* A at full scale and word B at zero, one the other way round. The highest
* and lowest voltages of S are taken over both searches.
.param range  = 0
.param tramp  = 1u
.param trange = 18.6u

* ==============================================================================
* Supplies and forces
* ==============================================================================
vdd     vdd     0 pwl(0 0 {tramp} {vdd})
vddio   vddio   0 pwl(0 0 {tramp} {vddio})
vrange  range_s 0 pwl(0 0 {trange} 0 {trange+1n} {vdd})
rrange  range_s range 100
vclk_t  clk_t      0 pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
vrst_n  rst_n      0 pwl(0 0 4u 0 4.01u {vdd})
vstart  trim_start 0 pwl(0 0 5u 0 5.01u {vdd} 6u {vdd} 6.01u 0 19u 0 19.01u {vdd} 20u {vdd} 20.01u 0)
vclk_d  clk_d      0 0
vword   word       0 0
iref    0 iref_ext pwl(0 {8*16.129u} {trange} {8*16.129u} {trange+300n} {8*64.516u})
cref    iref_ext 0 2p

* ------------------------------------------------------------------------------
* Cell gates with the LO held
* ------------------------------------------------------------------------------
* With LO_I and LO_Q held high, a one bit of positive sign turns on P1 alone
* and a zero bit turns on P1 and N1, so the cell logic is left out and its
* static outputs come from the bench through a driver's resistance. The 62
* units of a word are at full scale while its N1 gates are low: word A from
* 18.0 to 18.3 us and 32.0 to 32.3 us, word B from 18.3 to 18.6 us and 32.3
* to 32.6 us.
von     on_s    0 {vdd}
vna     na_s    0 pwl(0 {vdd} 18u {vdd} 18.001u 0 18.3u 0 18.301u {vdd} 32u {vdd} 32.001u 0 32.3u 0 32.301u {vdd})
vnb     nb_s    0 pwl(0 {vdd} 18.3u {vdd} 18.301u 0 18.6u 0 18.601u {vdd} 32.3u {vdd} 32.301u 0)
ron     on_s    on 1k
rpa     on_s    pa 1k
rpb     on_s    pb 1k
rna     na_s    na 1k
rnb     nb_s    nb 1k

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
vsense_p outp vddio_p 0
vsense_n outn vddio_n 0
rbal_p   vddio_p vddio 0.1
rbal_n   vddio_n vddio 0.1

* ==============================================================================
* Device under test
* ==============================================================================
xref    vdd 0 iref ref_amp ref_amp ashmap_ref
xtrim   vdd 0 iref it trim4 trim3 trim2 trim1 trim0 trim_half ashmap_trimdac
xbias   vdd vddio 0 im vb vcasa range ashmap_casbias
xcmp    vdd 0 iref_ext s_hold cmp_clk cmp_out ashmap_cmp
xcore   vdd 0 outp outn vb it im range iref_ext
+ 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa
+ 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb
+ vcasa ashmap_core
xbin_a  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 na pa 0 0 na pa 0 0 na pa 0 0 na pa ashmap_binary
xbin_b  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 nb pb 0 0 nb pb 0 0 nb pb 0 0 nb pb ashmap_binary

xlogic vdd 0 clk_d clk_t rst_n range trim_start cmp_out
+ word word word word word word word word word word word word word word
+ trim4 trim3 trim2 trim1 trim0 trim_half s_hold cmp_clk trim_done trim_sat
+ a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 as b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bs
+ ashmap_logic_io

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
option klu
save vsense_p#branch vsense_n#branch iref_ext trim4 trim3 trim2 trim1 trim0 trim_sat trim_done vdd s_hold xcmp.vt
tran 10n 32.6u 0 10n
let idiff = i(vsense_n) - i(vsense_p)
let isum = -(i(vsense_n) + i(vsense_p))

* before the searches, from the summed array current
meas tran sum_low  avg isum from=4.5u to=4.9u
meas tran sum_high avg isum from=18.9u to=18.99u
let ifs_pre_low = sum_low * 62 / 126 * 1000
let ifs_pre_high = sum_high * 62 / 126 * 1000
echo "ifs_pre_low_ma = $&ifs_pre_low"
echo "ifs_pre_high_ma = $&ifs_pre_high"

* after the searches, each word on its own
meas tran low_a  avg idiff from=18.2u  to=18.3u
meas tran low_b  avg idiff from=18.5u  to=18.6u
meas tran high_a avg idiff from=32.2u  to=32.3u
meas tran high_b avg idiff from=32.5u  to=32.6u
let fs_low_a = low_a * 1000
let fs_low_b = low_b * 1000
let fs_high_a = high_a * 1000
let fs_high_b = high_b * 1000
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
meas tran s_low max v(iref_ext) from=5u to=18u
meas tran s_high max v(iref_ext) from=19u to=32u
meas tran s_low_min min v(iref_ext) from=5u to=18u
meas tran s_high_min min v(iref_ext) from=19u to=32u
let s_max = s_low
if s_high gt s_low
  let s_max = s_high
end
let s_min = s_low_min
if s_high_min lt s_low_min
  let s_min = s_high_min
end

* distance of S from the trip level
* VT is read 0.45 us after the last release of each search, once the hold
* current that drags it has died away.
meas tran rel_low when v(s_hold)=0.9 fall=last from=5u to=18u
meas tran rel_high when v(s_hold)=0.9 fall=last from=19u to=32u
let t_vt_low = rel_low + 0.45u
let t_vt_high = rel_high + 0.45u
meas tran vt_low find v(xcmp.vt) at=$&t_vt_low
meas tran vt_high find v(xcmp.vt) at=$&t_vt_high
let s_trip = s_low - vt_low
if vt_low - s_low_min gt s_trip
  let s_trip = vt_low - s_low_min
end
if s_high - vt_high gt s_trip
  let s_trip = s_high - vt_high
end
if vt_high - s_high_min gt s_trip
  let s_trip = vt_high - s_high_min
end
let code_low = floor((16*c4l + 8*c3l + 4*c2l + 2*c1l + c0l) / vsup + 0.5)
let code_high = floor((16*c4h + 8*c3h + 4*c2h + 2*c1h + c0h) / vsup + 0.5)
let sat_low = floor(satl / vsup + 0.5)
let sat_high = floor(sath / vsup + 0.5)
let done_low = floor(donel / vsup + 0.5)
let done_high = floor(doneh / vsup + 0.5)
echo "code_low = $&code_low"
echo "code_high = $&code_high"
echo "sat_low = $&sat_low"
echo "sat_high = $&sat_high"
echo "done_low = $&done_low"
echo "done_high = $&done_high"
echo "s_max_v = $&s_max"
echo "s_min_v = $&s_min"
echo "s_trip_v = $&s_trip"
rusage all
.endc

.end
