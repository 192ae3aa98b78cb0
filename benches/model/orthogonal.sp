* orthogonal.sp  Transistor record of the orthogonal code for the model

* ==============================================================================
* Include
* ==============================================================================
.include ../../spice/ashmapbias.spice
.include ../common/rig.sp
.include ../common/lo.sp
.include ../common/bits.sp
.include ../common/fund_words.sp

* ==============================================================================
* Control
* ==============================================================================
* The record runs 20 LO periods, past word B's step to 0 at 16.5 periods, so
* that it holds the array's edges at the orthogonal code and the cascode legs'
* settling after a data step.
.control
set num_threads=1
set numdgt=12
option klu
save vsense_p#branch vsense_n#branch
tran 50p 146.1n 0 10n
let idiff = i(vsense_n) - i(vsense_p)
wrdata orthogonal.txt idiff
.endc

.end
