* drift.sp  Full-scale drift after a trim at 27 C

* ==============================================================================
* Include
* ==============================================================================

.include common/static.sp

* ==============================================================================
* Parameters
* ==============================================================================
* The code is searched at 27 C by the SAR rule on operating points: a trial
* bit stays when the replica carries less than the eight target units. The
* comparator's own error is the cmp bench's figure and is left out here.
.param range = 0
.param code  = 0
.param half  = 0

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
option klu

* Loop state lives in the const plot, because each analysis opens a new plot.
op
setplot const
let vsup = op1.vdd
let target = 8 * 16.129e-6
let result = 0
let weight = 16
let fs = vector(3)
option temp = 27

* Five trials, then a sixth pass that applies the kept code
let pass = 0
while pass lt 6
  let bits = result
  if pass lt 5
    let bits = result + weight
  end
  foreach k 0 1 2 3 4
    let level = vsup * (floor(bits / 2^$k) - 2 * floor(bits / 2^($k + 1)))
    alter vtrim$k = $&level
  end
  if pass lt 5
    op
    set oplot = $curplot
    setplot const
    let irep = {$oplot}.i(vsense_s)
    if irep lt target
      let result = bits
    end
    let weight = floor(weight / 2)
  end
  let pass = pass + 1
end

* Frozen code with the half LSB, over temperature
alter vhalf = $&vsup
let n = 0
foreach t -40 27 125
  option temp = $t
  op
  set oplot = $curplot
  setplot const
  let fs[n] = {$oplot}.i(vsense_n) - {$oplot}.i(vsense_p)
  let n = n + 1
end

let cold = 100 * abs(fs[0] / fs[1] - 1)
let hot = 100 * abs(fs[2] / fs[1] - 1)
let drift = cold
if hot gt cold
  let drift = hot
end
let fs_cold = fs[0] * 1000
let fs_room = fs[1] * 1000
let fs_hot = fs[2] * 1000
echo "code = $&result"
echo "fs_cold_ma = $&fs_cold"
echo "fs_room_ma = $&fs_room"
echo "fs_hot_ma = $&fs_hot"
echo "drift_pct = $&drift"
rusage all
.endc

.end
