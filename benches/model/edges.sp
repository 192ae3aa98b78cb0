* edges.sp  Isolated LO edges of one cell of each word for the model

* ==============================================================================
* Parameters
* ==============================================================================
* The model's edge response of each word comes from here, not from a record
* that a row compares the model with. Cell 3 of each word (the lowest
* thermometer bit, eight units) carries a one bit of positive sign and
* switches with its own cell logic, LO buffer and data clock; every other
* cell sits in the array with a zero bit (both legs on, no steering). The
* current chain runs at the trim code that the model gives, with the half
* LSB. The pins are held at VDDIO, so that the record is the array's own
* current; the balun's part, through the array's output admittance, is a
* separate mechanism of the model (output.sp). The LO is held
* with LO_I and LO_Q high, and each phase then makes one falling and one
* rising edge, thold apart, so that every edge starts and ends on a static
* level: the swing of each edge is the cell's own static current.
.param range  = 0
.param code   = 12
.param half   = 1
.param flo    = 433.92e6
.param tlo    = {1/flo}
.param tedge  = 50p
* Word A's edges at t_a, t_a + thold; word B's at t_b, t_b + thold. With the
* pins held, each edge settles to within 0.1 % of its swing in 3 ns.
.param thold  = 4n
.param t_a    = 10n
.param t_b    = {t_a+2*thold}
.param tstop  = {t_b+2*thold}

* ==============================================================================
* Forces
* ==============================================================================
vdd    vdd    0 {vdd}
vddio  vddio  0 {vddio}
vrange range  0 {range > 0.5 ? vdd : 0}
von    on_s   0 {vdd}
ron    on_s   on 1k

* Trim code with the half LSB, as after the search
vtrim4  trim4  0 {vdd*floor(code/16)}
vtrim3  trim3  0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2  trim2  0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1  trim1  0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0  trim0  0 {vdd*(code-2*floor(code/2))}
vhalf   trim_half 0 {vdd*half}

* The sense pin sits at the comparator's trip level
vtrip  iref_ext 0 {vdd/2}

* One bit of positive sign in cell 3 of each word, latched by the one CLK_D
* pulse while the LO is held
vbit   bit  0 {vdd}
vsign  sign 0 0

* ------------------------------------------------------------------------------
* LO phases and data clock window
* ------------------------------------------------------------------------------
* 50 ohm sources with 50 ps edges, as in the top-level benches.
vlo_i   lo_i_s  0 pwl(0 {vdd} {t_a} {vdd} {t_a+tedge} 0 {t_a+thold} 0 {t_a+thold+tedge} {vdd})
vlo_ib  lo_ib_s 0 pwl(0 0 {t_a} 0 {t_a+tedge} {vdd} {t_a+thold} {vdd} {t_a+thold+tedge} 0)
vlo_q   lo_q_s  0 pwl(0 {vdd} {t_b} {vdd} {t_b+tedge} 0 {t_b+thold} 0 {t_b+thold+tedge} {vdd})
vlo_qb  lo_qb_s 0 pwl(0 0 {t_b} 0 {t_b+tedge} {vdd} {t_b+thold} {vdd} {t_b+thold+tedge} 0)
vclk_d  clk_d_s 0 pwl(0 0 2n 0 {2n+tedge} {vdd} 4n {vdd} {4n+tedge} 0)
rlo_i   lo_i_s  lo_i  50
rlo_ib  lo_ib_s lo_ib 50
rlo_q   lo_q_s  lo_q  50
rlo_qb  lo_qb_s lo_qb 50
rclk_d  clk_d_s clk_d 50

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* Held at VDDIO; the pin currents are read through vsense_p and vsense_n.
vsense_p outp vddio 0
vsense_n outn vddio 0

* ==============================================================================
* Device under test
* ==============================================================================
xref    vdd 0 iref ref_amp ref_amp ashmap_ref
xtrim   vdd 0 iref it trim4 trim3 trim2 trim1 trim0 trim_half ashmap_trimdac
xbias   vdd vddio 0 im vb vcasa range ashmap_casbias

xlo_i   lo_i  vdd   lo_a   vdd 0 ashmap_lobuf
xlo_ib  lo_ib vdd   lob_a  vdd 0 ashmap_lobuf
xlo_q   lo_q  vdd   lo_b   vdd 0 ashmap_lobuf
xlo_qb  lo_qb vdd   lob_b  vdd 0 ashmap_lobuf
xclk1   lo_i  clk_d clk1   vdd 0 ashmap_clkbuf
xclk2   lo_q  clk_d clk2   vdd 0 ashmap_clkbuf

xcell_a bit sign clk1 clk2 lo_a lob_a ga7 ga6 ga5 ga4 ga3 ga2 ga1 ga0 vdd 0 ashmap_cell_logic
xcell_b bit sign clk1 clk2 lo_b lob_b gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdd 0 ashmap_cell_logic

xcore  vdd 0 outp outn vb it im range iref_ext
+ 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on
+ ga7 ga6 ga5 ga4 ga3 ga2 ga1 ga0
+ 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on
+ gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0
+ vcasa ashmap_core
xbin_a  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on ashmap_binary
xbin_b  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on ashmap_binary

* ------------------------------------------------------------------------------
* Lumped loads
* ------------------------------------------------------------------------------
* Nine more cells on each LO line (four driver inputs of about 3 fF each) and
* 19 more cells on each data clock (two flops of about 6 fF each), with the
* wire estimates of the top level, as in the cell timing deck.
cl_lo_a  lo_a  0 {60f+9*4*3f}
cl_lob_a lob_a 0 {60f+9*4*3f}
cl_lo_b  lo_b  0 {60f+9*4*3f}
cl_lob_b lob_b 0 {60f+9*4*3f}
cl_clk1  clk1  0 {60f+19*2*6f}
cl_clk2  clk2  0 {60f+19*2*6f}

* ==============================================================================
* Control
* ==============================================================================
* reltol 1e-4, because one cell's 129 uA (low range) rides on pin currents of
* about 1 mA that the default tolerance would resolve to 1 uA only. The step
* is held at 20 ps at most, so that the slow part of each edge is sampled
* finely, and the run ends at tstop.
.control
set num_threads=1
set numdgt=12
option reltol=1e-4
save vsense_p#branch vsense_n#branch
tran 5p 26n 0 20p
let idiff = i(vsense_n) - i(vsense_p)
wrdata edges.txt idiff
rusage all
.endc

.end
