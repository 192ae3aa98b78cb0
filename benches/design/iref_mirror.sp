* iref_mirror.sp  Output current of the bench's IREF_EXT source against S

* ==============================================================================
* Include
* ==============================================================================
.include ../common/iref_mirror.sp

* ==============================================================================
* Parameters
* ==============================================================================
* A design aid, not a sign-off bench. The mirror is programmed with eight
* units of each range and its output swept from 0.3 to 1.6 V. Deviations are
* given in percent of the current at 0.9 V, near the trip level.
.param range = 0

* ==============================================================================
* Forces
* ==============================================================================
IEXT   in   0  {8*16.129u*(1+3*range)}
XSRC   in   out  iref_mirror  ibias={10u*(1+range)}
VOUT   out  0  0.9

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
foreach sel 0 1
  alterparam range = $sel
  reset
  dc VOUT 0.3 1.6 5m
  meas dc iref  find i(VOUT) at=0.9
  meas dc ihi   max  i(VOUT) from=0.4 to=1.35
  meas dc ilo   min  i(VOUT) from=0.4 to=1.35
  meas dc i140  find i(VOUT) at=1.4
  meas dc i145  find i(VOUT) at=1.45
  meas dc i150  find i(VOUT) at=1.5
  let flat = 100*(ihi - ilo)/iref
  let drop140 = 100*(1 - i140/iref)
  let drop145 = 100*(1 - i145/iref)
  let drop150 = 100*(1 - i150/iref)
  let iout = 1e6*iref
  echo "iout_ua_r$sel = $&iout"
  echo "flat_pct_r$sel = $&flat"
  echo "drop_1v40_pct_r$sel = $&drop140"
  echo "drop_1v45_pct_r$sel = $&drop145"
  echo "drop_1v50_pct_r$sel = $&drop150"
  destroy all
end
.endc

.end
