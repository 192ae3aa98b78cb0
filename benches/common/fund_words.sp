* ==============================================================================
* fund_words.sp  Orthogonal code, then the diagonal code
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Words (I+Q, Q-I) of (62,-62), the orthogonal code (62,0), from the start;
* the LO starts at 30 ns. Word B steps to 0, the diagonal code (31,31), on
* CLK_D's fourth falling edge, and reaches the array 16.5 LO periods after the
* LO starts. The Fourier windows, 8 to 12 and 24.5 to 28.5 LO periods after
* the LO starts, are those of ashmap.post.
.param range  = 0
.param tstart = 30n
.param tword  = {tstart+(11/8+12)*tlo+100p}

* ------------------------------------------------------------------------------
* Forces
* ------------------------------------------------------------------------------
* word A: +62 throughout
vd_a9 d_a9 0 {vdd}
vd_a8 d_a8 0 {vdd}
vd_a7 d_a7 0 {vdd}
vd_a6 d_a6 0 {vdd}
vd_a5 d_a5 0 {vdd}
vd_a4 d_a4 0 {vdd}
vd_a3 d_a3 0 {vdd}
vd_a2 d_a2 0 {vdd}
vd_a1 d_a1 0 {vdd}
vd_a0 d_a0 0 0
vd_as d_as 0 0

* word B: -62, then 0
vd_b9 d_b9 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vd_b8 d_b8 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vd_b7 d_b7 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vd_b6 d_b6 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vd_b5 d_b5 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vd_b4 d_b4 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vd_b3 d_b3 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vd_b2 d_b2 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vd_b1 d_b1 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
vd_b0 d_b0 0 0
vd_bs d_bs 0 pwl(0 {vdd} {tword} {vdd} {tword+tedge} 0)
