* ==============================================================================
* static.sp  Current chain and array, word A at full scale
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code   = 12
.param half   = 1
.param iu     = {range > 0.5 ? 64.516e-6 : 16.129e-6}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vddio  vddio  0 {vddio}

* ------------------------------------------------------------------------------
* Trim code, range and cell gates
* ------------------------------------------------------------------------------
* The LO is held with LO_I and LO_Q high, so a one bit of positive sign turns
* on P1 alone and a zero bit turns on P1 and N1, and the cell logic is left
* out. Its static outputs come from the rails through a driver's resistance.
* Word A's cells carry a one bit (62 units, the 1-unit cell split), word B's a
* zero bit, so the differential pin current is word A's full scale.
vtrim4  trim4  0 {vdd*floor(code/16)}
vtrim3  trim3  0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2  trim2  0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1  trim1  0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0  trim0  0 {vdd*(code-2*floor(code/2))}
vhalf   trim_half 0 {vdd*half}
vrange  range  0 {range > 0.5 ? vdd : 0}
von     on_s   0 {vdd}
ron     on_s   on 1k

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
xref    vdd 0 iref ref_amp ref_amp ashmap_ref
xtrim   vdd 0 iref it trim4 trim3 trim2 trim1 trim0 trim_half ashmap_trimdac
xbias   vdd vddio 0 im vb vcasa range ashmap_casbias
xcore   vdd 0 outp outn vb it im range iref_ext
+ 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on
+ 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on
+ vcasa ashmap_core
xbin_a  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 0 on 0 0 0 on 0 0 0 on 0 0 0 on ashmap_binary
xbin_b  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on ashmap_binary
