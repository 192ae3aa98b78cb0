* ==============================================================================
* trim_search.sp  Trim code of the run's corner by the SAR's rule
* ==============================================================================

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* One operating point for each trial, MSB first, with TRIM_HALF low, as the
* SAR runs it. S is held at the comparator's trip level VT through its hold
* switch, so the bench's reference current less the replica's flows through
* the switch, and S sits above VT exactly when the comparator would decide 1
* and the SAR keep the bit. The search ends with TRIM_HALF high on the kept
* code, and the deck's transient starts from that code.
* Newton gets 400 iterations a point before gmin stepping, because a trial's
* step of the code moves the whole current chain.
.control
set num_threads=1
option klu itl1=400
save v(iref_ext) v(xdut.xcmp.vt)

setplot const
let vlevel = @vhold[dc]
let trim_code = 0
let weight = 16
foreach trim_bit vtrim4 vtrim3 vtrim2 vtrim1 vtrim0
  alter $trim_bit dc = 0
end

foreach trim_bit vtrim4 vtrim3 vtrim2 vtrim1 vtrim0
  alter $trim_bit dc = $&vlevel
  op
  let keep = v(iref_ext) gt v(xdut.xcmp.vt)
  set keep = "$&keep"
  destroy all
  setplot const
  if $keep
    let trim_code = trim_code + weight
  else
    alter $trim_bit dc = 0
  end
  let weight = weight/2
end

alter vhalf dc = $&vlevel
echo "trim_code = $&trim_code"
delete all
.endc
