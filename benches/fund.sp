* fund.sp  Fundamental at the orthogonal and diagonal codes

* ==============================================================================
* Include
* ==============================================================================
.include ../spice/ashmapbias.spice
.include common/rig.sp
.include common/lo.sp
.include common/bits.sp
.include common/trim_search.sp
.include common/fund_words.sp

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
* Records carry 13 digits, because steps under 10 ps near the LO's start
* print equal times at the default 7.
set numdgt=12
option klu
save vsense_p#branch vsense_n#branch
tran 50p 96n 0 10n
let idiff = i(vsense_n) - i(vsense_p)
wrdata fund.txt idiff
rusage all
.endc

.end
