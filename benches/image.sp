* image.sp  Image of a single-sideband tone at LO/32

* ==============================================================================
* Include
* ==============================================================================
.include ../spice/ashmapbias.spice
.include common/rig.sp
.include common/lo.sp
.include common/bits.sp
.include common/trim_search.sp
.include common/tone_bits.sp

* ==============================================================================
* Parameters
* ==============================================================================
* The LO is held for the first 0.1 us with word A at +62 and word B at 0,
* which gives the static full scale of word A. Then a tone of radius 43,
* I = cos and Q = sin. The Fourier window is one tone period from 16 LO
* periods after the first tone word reaches the array, as in ashmap.post.
.param range  = 0
.param tstart = 0.1u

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
tran 50p 212.5n 0 10n
let idiff = i(vsense_n) - i(vsense_p)
wrdata image.txt idiff
rusage all
.endc

.end
