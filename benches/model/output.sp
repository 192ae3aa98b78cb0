* output.sp  Output admittance of the array at the pins for the model

* ==============================================================================
* Include
* ==============================================================================
.param range = 0
.include ../common/static.sp

* The model gives the code and the half LSB that its search deck found
.param half = 0

* ==============================================================================
* Control
* ==============================================================================
* The array stands at the static full scale of word A, as in the unit deck.
* A small-signal voltage of 1 V between the pins, split between them, is set
* in series with the sense sources at the LO frequency. The differential
* current that then flows into the array's pins (a sense source's current
* runs from the pin into the source) over that voltage is the array's
* differential output admittance, given as its conductance and capacitance;
* the 0.1 ohm balun resistors in series take a negligible share of it.
.control
set num_threads=1
alter @vsense_p[acmag] = 0.5
alter @vsense_n[acmag] = 0.5
alter @vsense_n[acphase] = 180
ac lin 1 433.92meg 433.92meg
let idiff = (i(vsense_n) - i(vsense_p))/2
let g_out = real(idiff)
let c_out = imag(idiff)/(2*pi*433.92e6)
print g_out c_out
rusage all
.endc

.end
