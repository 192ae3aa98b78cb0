ashmap_core range ratio of the drawn core alone

* ==============================================================================
* core.sp  Range ratio of the array core with its own bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* IT is the trim DAC's output at the reset code, 64.5 uA, which gives a unit
* current of 16.1 uA in the low range and 64.5 uA in the high range.
.param it_bias = 64.516e-6

* ------------------------------------------------------------------------------
* Supplies and forces
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vddio  vddio  0 {vddio}
vrange range  0 0
von    on_s   0 {vdd}
ron    on_s   on 1k

* trim DAC output, through its own output resistance
iit    it     0 {it_bias}
rit    it     0 10meg

* sense pin at the comparator's trip level
vtrip  s      0 {vdd/2}

* balun's DC path, read on each leg
vsense_p outp vddio_p 0
vsense_n outn vddio_n 0
rbal_p   vddio_p vddio 0.1
rbal_n   vddio_n vddio 0.1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* The cascode bias generator, simulated from its schematic, turns IM into VB
* and VCASA.
* Word A's seven cells turn on P1 alone, so all 56 units reach OUTP; word B is
* off. The keep-alive sources add the same current to both legs.
.include ../build/xschem/ashmap_casbias.spice
xbias   vdd vddio 0 im vb vcasa range ashmap_casbias
xcore   vdd 0 outp outn vb it im range s
+ 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vcasa ashmap_core

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
option klu
op
let low = i(vsense_n) - i(vsense_p)
let vsup = v(vdd)
alter vrange = $&vsup
op
let high = i(vsense_n) - i(vsense_p)

let range_ratio = high / op1.low
let word_low_ma = op1.low * 1000
let word_high_ma = high * 1000
echo "range_ratio = $&range_ratio"
echo "word_low_ma = $&word_low_ma"
echo "word_high_ma = $&word_high_ma"
rusage all
.endc

.end
