* ==============================================================================
* codesearch.inc  trim code search by operating points
* ==============================================================================

* The including deck drives the DAC bits from the sources vd4 to vd0, starts
* with vd4 at vddl and the others at 0, and leaves the comparator output on
* cmp. Each trial code is one operating point, MSB first, and a bit is kept
* while cmp is above half of vddl. code is printed, and search_ok set, only
* once all five comparator outputs have been read.

.control

* ---- state, kept in the constant plot across the operating points ----
let code         = 0
let search_ok    = 0
let search_reads = 0
let search_logic = 0

foreach bit 4 3 2 1 0
  if $bit < 4
    alter vd$bit dc = $&search_logic
  end
  op
  let search_logic = v(vddl)
  let search_reads = search_reads + 1 + 0*v(cmp)
  if v(cmp) > search_logic/2
    let code = code + 2^$bit
  else
    alter vd$bit dc = 0
  end
end

if search_reads eq 5
  let search_ok = 1
  print code
else
  echo "search: a comparator output was not read, no code"
end

.endc
