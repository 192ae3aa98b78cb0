* orthogonal.sp  Transistors' fundamental at the orthogonal code for the model

* ==============================================================================
* Include
* ==============================================================================
* The fund bench's top level and words, at the trim code (with the half LSB)
* that the model's search deck found at the same corner and range. The run
* holds its LO until 10 ns and ends after the model's window of the
* orthogonal code, 4 to 8 LO periods after the LO starts, long before word B
* steps.
.include ../../spice/ashmapbias.spice
.include ../common/rig.sp
.include ../common/lo.sp
.include ../common/bits.sp
.include ../common/fund_words.sp
.param tstart = 10n

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
set numdgt=12
option klu
save vsense_p#branch vsense_n#branch
tran 50p 30n 0 10n
let idiff = i(vsense_n) - i(vsense_p)
wrdata orthogonal.txt idiff
rusage all
.endc

.end
