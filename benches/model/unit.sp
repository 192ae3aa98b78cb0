* unit.sp  Unit current of the array at the reset code

* ==============================================================================
* Include
* ==============================================================================
.param range = 0
.include ../common/static.sp

* The RF benches run at the reset code without the half LSB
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
