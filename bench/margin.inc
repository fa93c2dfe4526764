* ==============================================================================
* margin.inc  loop gain by double injection, phase margin
* ==============================================================================

* The including deck sets the variables loop (a tag) and loop_from (the node
* that drives the break), the vectors loop_fstart and loop_fstop, and breaks
* the loop with three elements that close it at DC:
*   vinj_TAG    TAG_y  FROM   dc 0 ac 0
*   iinj_TAG    0      TAG_y  dc 0 ac 0
*   vload_TAG   TAG_y  LOAD   dc 0
* Each side keeps its own load, and the two injections are combined by
* Middlebrook's rule, so the result is the loop gain at any impedance ratio.
* margin_ok is 1 once pm_TAG_deg has been printed.

.control

* ---- voltage injection ----
alter @vinj_{$loop}[acmag] = 1
alter @iinj_{$loop}[acmag] = 0
ac dec 50 $&loop_fstart $&loop_fstop
let loop_tv = -v({$loop_from})/v({$loop}_y)
let loop_lo = real(frequency[0])
let loop_hi = real(frequency[length(frequency) - 1])
set loop_vplot = $curplot

* ---- current injection ----
* ngspice 45 can free a variable's text once an analysis command has used
* it, and at fast_hot a second sweep over a variable started at a stray
* number. The sweeps take their ends from vectors, and the second one from
* the first one's frequencies.
alter @vinj_{$loop}[acmag] = 0
alter @iinj_{$loop}[acmag] = 1
ac dec 50 $&loop_lo $&loop_hi
let loop_ti = i(vinj_{$loop})/i(vload_{$loop})
alter @iinj_{$loop}[acmag] = 0

* ---- loop gain ----
let loop_tv   = {$loop_vplot}.loop_tv
let loop_same = (length(loop_tv) eq length(loop_ti))
let loopgain  = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
let loop_db   = db(loopgain)
let loop_deg  = 180/pi*cph(loopgain)
let loop_dc_db = loop_db[0]

* ---- every falling 0 dB crossing ----
* The phase is continuous from the lowest frequency, where a negative
* feedback loop sits near 0 degrees, so a phase past -180 degrees reads as a
* negative margin.
let loop_n    = length(loop_db)
let loop_db0  = loop_db[0,loop_n-2]
let loop_db1  = loop_db[1,loop_n-1]
let loop_fall = (loop_db0 ge 0)*(loop_db1 lt 0)
let loop_frac = loop_fall*loop_db0/(loop_db0 - loop_db1 + (1 - loop_fall)*1e9)
let loop_ph   = loop_deg[0,loop_n-2] + loop_frac*(loop_deg[1,loop_n-1] - loop_deg[0,loop_n-2])
let loop_f    = real(frequency[0,loop_n-2])*(real(frequency[1,loop_n-1])/real(frequency[0,loop_n-2]))^loop_frac
let loop_pm   = 180 + loop_ph
let loop_crossings = mean(loop_fall)*length(loop_fall)

let margin_ok = 0
echo "loop_{$loop}_dc_db = $&loop_dc_db"
echo "crossings_{$loop} = $&loop_crossings"
if loop_same eq 0
  echo "margin: the two injections of loop $loop were not swept alike, no phase margin"
else
  if (loop_crossings > 0) & (real(loopgain[0]) > 0)
    let loop_pm_min = vecmin(loop_fall*loop_pm + (1 - loop_fall)*1e9)
    let loop_worst  = loop_fall*(loop_pm le loop_pm_min)
    let loop_ugf    = vecmax(loop_worst*loop_f)
    let margin_ok   = 1
    echo "pm_{$loop}_deg = $&loop_pm_min"
    echo "ugf_{$loop}_hz = $&loop_ugf"
  else
    echo "margin: no falling 0 dB crossing of a negative feedback loop $loop, no phase margin"
  end
end

.endc
