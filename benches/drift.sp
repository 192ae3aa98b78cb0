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
let vsup = v(vdd)
setplot const
let vsup = op1.vsup
let target = 8 * 16.129e-6
let result = 0
let weight = 16
let fs = vector(3)
option temp = 27

* SAR on operating points
while weight ge 1
  let trial = result + weight
  let bits = trial
  let b4 = floor(bits / 16)
  let b3 = floor(bits / 8) - 2 * floor(bits / 16)
  let b2 = floor(bits / 4) - 2 * floor(bits / 8)
  let b1 = floor(bits / 2) - 2 * floor(bits / 4)
  let b0 = bits - 2 * floor(bits / 2)
  let level = b4 * vsup
  alter vtrim4 = $&level
  let level = b3 * vsup
  alter vtrim3 = $&level
  let level = b2 * vsup
  alter vtrim2 = $&level
  let level = b1 * vsup
  alter vtrim1 = $&level
  let level = b0 * vsup
  alter vtrim0 = $&level
  op
  set oplot = $curplot
  setplot const
  let irep = {$oplot}.i(vsense_s)
  if irep lt target
    let result = trial
  end
  let weight = floor(weight / 2)
end

* Frozen code with the half LSB, over temperature
let bits = result
let b4 = floor(bits / 16)
let b3 = floor(bits / 8) - 2 * floor(bits / 16)
let b2 = floor(bits / 4) - 2 * floor(bits / 8)
let b1 = floor(bits / 2) - 2 * floor(bits / 4)
let b0 = bits - 2 * floor(bits / 2)
let level = b4 * vsup
alter vtrim4 = $&level
let level = b3 * vsup
alter vtrim3 = $&level
let level = b2 * vsup
alter vtrim2 = $&level
let level = b1 * vsup
alter vtrim1 = $&level
let level = b0 * vsup
alter vtrim0 = $&level
alter vhalf = $&vsup
let n = 0
foreach t -40 27 125
  option temp = $t
  op
  set oplot = $curplot
  setplot const
  let fs[n] = -({$oplot}.i(vsense_p) + {$oplot}.i(vsense_n)) * 62 / 126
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
.endc

.end
