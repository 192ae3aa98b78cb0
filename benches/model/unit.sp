* unit.sp  Unit current of the array at a given trim code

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
.control
set num_threads=1
op
let iu = abs(i(vsense_p) - i(vsense_n))/62
print iu
rusage all
.endc

.end
