* clocks.sp  Data clocks and data instant of one cell of each word

* ==============================================================================
* Include
* ==============================================================================
.include common/cell_timing.sp

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
* Records carry 13 digits, because steps under 10 ps near the LO's start
* print equal times at the default 7.
set numdgt=12
save clk1 clk2 sign ga0 ga1 ga4 ga5 gb2 gb3 gb4 gb5 lo_a lob_a
tran 5p 85n 0 10p
wrdata clocks.txt v(clk1) v(clk2) v(sign) v(ga0) v(ga1) v(ga4) v(ga5) v(gb2) v(gb3) v(gb4) v(gb5) v(lo_a) v(lob_a)
rusage all
.endc

.end
