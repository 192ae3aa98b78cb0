ashmap_cmp trim comparator error against the replica, high range

* ==============================================================================
* cmp_high.sp  Trim comparator error in the high range
* ==============================================================================

.param range = 1

.include common/cmp_trials.sp

.end
