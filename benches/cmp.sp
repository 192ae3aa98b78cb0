ashmap_cmp trim comparator error against the replica, low range

* ==============================================================================
* cmp.sp  Trim comparator error with the SAR's own timing
* ==============================================================================

.param range = 0

.include common/cmp_trials.sp

.end
